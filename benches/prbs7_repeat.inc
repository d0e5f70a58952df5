* Repeating PRBS-7 photocurrent, written by scripts/prbs7_repeat.py
* The pattern of prbs7.inc as a voltage on ook, which the deck turns into a current.
* A PWL current source takes no repeat in ngspice, while a voltage source does. The last
* edge lies exactly 127 bits after the first, so the tail from r on repeats the
* period without a seam. The deck defines ui, edge and ipk.
vook ook 0 dc 0 pwl(
+ 0 0
+ {8*ui} 0 {8*ui+edge} {ipk}
+ {9*ui} {ipk} {9*ui+edge} 0
+ {14*ui} 0 {14*ui+edge} {ipk}
+ {16*ui} {ipk} {16*ui+edge} 0
+ {20*ui} 0 {20*ui+edge} {ipk}
+ {21*ui} {ipk} {21*ui+edge} 0
+ {22*ui} 0 {22*ui+edge} {ipk}
+ {23*ui} {ipk} {23*ui+edge} 0
+ {26*ui} 0 {26*ui+edge} {ipk}
+ {30*ui} {ipk} {30*ui+edge} 0
+ {32*ui} 0 {32*ui+edge} {ipk}
+ {33*ui} {ipk} {33*ui+edge} 0
+ {36*ui} 0 {36*ui+edge} {ipk}
+ {37*ui} {ipk} {37*ui+edge} 0
+ {38*ui} 0 {38*ui+edge} {ipk}
+ {40*ui} {ipk} {40*ui+edge} 0
+ {42*ui} 0 {42*ui+edge} {ipk}
+ {45*ui} {ipk} {45*ui+edge} 0
+ {46*ui} 0 {46*ui+edge} {ipk}
+ {47*ui} {ipk} {47*ui+edge} 0
+ {48*ui} 0 {48*ui+edge} {ipk}
+ {49*ui} {ipk} {49*ui+edge} 0
+ {51*ui} 0 {51*ui+edge} {ipk}
+ {56*ui} {ipk} {56*ui+edge} 0
+ {57*ui} 0 {57*ui+edge} {ipk}
+ {58*ui} {ipk} {58*ui+edge} 0
+ {62*ui} 0 {62*ui+edge} {ipk}
+ {65*ui} {ipk} {65*ui+edge} 0
+ {68*ui} 0 {68*ui+edge} {ipk}
+ {69*ui} {ipk} {69*ui+edge} 0
+ {71*ui} 0 {71*ui+edge} {ipk}
+ {72*ui} {ipk} {72*ui+edge} 0
+ {74*ui} 0 {74*ui+edge} {ipk}
+ {76*ui} {ipk} {76*ui+edge} 0
+ {77*ui} 0 {77*ui+edge} {ipk}
+ {79*ui} {ipk} {79*ui+edge} 0
+ {80*ui} 0 {80*ui+edge} {ipk}
+ {81*ui} {ipk} {81*ui+edge} 0
+ {82*ui} 0 {82*ui+edge} {ipk}
+ {84*ui} {ipk} {84*ui+edge} 0
+ {85*ui} 0 {85*ui+edge} {ipk}
+ {89*ui} {ipk} {89*ui+edge} 0
+ {90*ui} 0 {90*ui+edge} {ipk}
+ {92*ui} {ipk} {92*ui+edge} 0
+ {95*ui} 0 {95*ui+edge} {ipk}
+ {97*ui} {ipk} {97*ui+edge} 0
+ {98*ui} 0 {98*ui+edge} {ipk}
+ {99*ui} {ipk} {99*ui+edge} 0
+ {101*ui} 0 {101*ui+edge} {ipk}
+ {102*ui} {ipk} {102*ui+edge} 0
+ {103*ui} 0 {103*ui+edge} {ipk}
+ {106*ui} {ipk} {106*ui+edge} 0
+ {107*ui} 0 {107*ui+edge} {ipk}
+ {110*ui} {ipk} {110*ui+edge} 0
+ {112*ui} 0 {112*ui+edge} {ipk}
+ {114*ui} {ipk} {114*ui+edge} 0
+ {116*ui} 0 {116*ui+edge} {ipk}
+ {117*ui} {ipk} {117*ui+edge} 0
+ {118*ui} 0 {118*ui+edge} {ipk}
+ {119*ui} {ipk} {119*ui+edge} 0
+ {120*ui} 0 {120*ui+edge} {ipk}
+ {121*ui} {ipk} {121*ui+edge} 0
+ {122*ui} 0 {122*ui+edge} {ipk}
+ {129*ui} {ipk} {129*ui+edge} 0
+ {135*ui} 0 {135*ui+edge} {ipk}
+ )
+ r={8*ui+edge}
