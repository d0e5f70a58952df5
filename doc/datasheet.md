# laith-optrx photodiode receiver

laith-optrx turns the current of an external photodiode into a voltage for the baseband of an
optical wireless link. It is built on SKY130A, runs from one 1.8 V supply and gives 80 dBohm
(10 kohm) of transimpedance. A class-AB translinear current conveyor (CCII) buffers the photodiode,
so the photodiode capacitance does not set the bandwidth, and a replica of the conveyor's output
stage drives a compensation resistor Rcomp that lowers the impedance the photodiode sees further. A
shunt-feedback TIA and a PMOS source follower follow the conveyor and drive up to 1 pF.

## Choosing a range

The pin range_s selects one of two Rcomp settings. Pick the range by the photodiode that you
connect.

| Range | range_s | Photodiode | Bandwidth (worst corner) | Use it for |
|---|---|---|---|---|
| L | low | up to 10 pF | at least 50 MHz | Large-area photodiodes, links up to 100 Mb/s |
| S | high | up to 3 pF | at least 100 MHz | Small photodiodes, links up to 200 Mb/s |

The transimpedance is the same in both ranges. A smaller photodiode in range L is stable but leaves
bandwidth unused, and a photodiode larger than 3 pF in range S peaks.

## Block diagram

```
  ibias (20 uA) --> bias --> vbn, vbp, vbpc --> every block

  photodiode    +------------------------------+
  Ipd || Cpd    | ccii + xstage              Z +-- z --> tia (Rf || Cf) -- tout --> sf --> out
  in ---------- X  4 fingers a side to Z       |                                      (1 pF)
                |  1 finger (M16, M17) to X'   +--+
                | Y                         X' |  |
                +--+---------------------------+  |
                   +------------- yc -------------+
                                  |
                range_s -->     rcomp   (res_high_po legs, transmission gate)
                                  |
                                vref <-- refbuf (flipped voltage follower, 108 pF)
```

| Block | Function |
|---|---|
| bias | Makes the bias lines from the 20 uA reference |
| ccii | Input branch on Y, folded M3 side, Z and X' mirrors |
| xstage | The class-AB X stage with its replica fingers M16 and M17 (drawn in Magic) |
| rcomp | Rcomp in two settings, with its range switch |
| refbuf | Holds vref, the potential of Rcomp, in the middle of the Y window |
| tia | Shunt-feedback transimpedance stage |
| sf | PMOS source follower into the load |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V supply |
| vss | supply | Ground |
| in | input | Photodiode cathode. The photodiode draws its current out of in, with its anode on vss. |
| out | output | Output voltage. It falls by about 0.1 V for 10 uA of photocurrent. |
| range_s | input | Static CMOS level. Low selects range L, high selects range S. |
| ibias | input | 20 uA reference current pushed into the pin |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current into ibias | | 20 | | uA |
| Photodiode capacitance, range L | | 10 | | pF |
| Photodiode capacitance, range S | | 3 | | pF |
| Photocurrent | 0 | | 40 | uA |
| Load on out | | 1 | | pF |

## Electrical characteristics

FIGURES_PLACEHOLDER

## Curves

The curves come from `make datasheet`, which runs the curve decks in `benches/` through
`signoff sim` and draws them with `scripts/datasheet_plots.py`. Each plot's caption names the
view. PLOTS_RUN_PLACEHOLDER

![Transimpedance in range L at the five corners](plots/transimpedance_l.png)
![Transimpedance in range S at the five corners](plots/transimpedance_s.png)

![Step response in range L](plots/step_l.png)
![Step response in range S](plots/step_s.png)

![Input-referred noise density in range L](plots/noise_l.png)
![Supply rejection against frequency](plots/psrr.png)

![Impedance at X with and without Rcomp](plots/zin.png)

The eyes below come from the model, not from transistors (see the model records page).

![Eye of the model, range L, 100 Mb/s](plots/eye_l_100.png)
![Eye of the model, range S, 200 Mb/s](plots/eye_s_200.png)

## Real-number model

`model/optrx_model.sv` is a SystemVerilog real-number model of the receiver for the baseband's
simulations. It takes the photocurrent as a real input (`ipd`, in A, drawn from in), the range pin
and the photodiode capacitance (parameter `CPD`), and gives the output voltage `vout`. It integrates
at a fixed 2 ps step and runs in Icarus Verilog and Verilator. The equations follow the blocks:

| Block | Model |
|---|---|
| Photodiode node | (Cpd + Cx) dvx/dt = Ipd - Ix, with Zin = R0 + (R1 parallel L1) + (R2 parallel L2) |
| Z mirror | Pole pair on a static current gain |
| TIA | Pole pair and one zero on a static transresistance |
| Follower | One pole on a static gain |

The parameters are fitted to block benches (block_zin, block_mirror, block_tia) at one corner and
written as the package `optrx_params`. `make model` writes the package for tt under
`build/model/spec/model/tt/`, and `make model MODEL_CORNER=ss_hot` for another corner. In the
signoff run, the model's range L bandwidth agrees with the transistors within MODEL_BW_PLACEHOLDER
at every corner. The static curves hold from 0 to 40 uA of photocurrent, so never drive the model
outside that range. The model's distortion is lower than that of the transistors (THD at 10 uA is
MODEL_THD_PLACEHOLDER). The records of `make model-records` are on the
[model records](model_records.md) page.

## Schematics and layout

Every block is an xschem schematic under `xschem/`. The X stage with its replica fingers is drawn
in Magic by `layout/xstage.tcl`, checked by Magic and KLayout DRC and netgen LVS, and its extracted
netlist is what every row simulates. `make schematic-png` and `make layout-png` redraw the pictures.

![ccii](schematics/ccii.png)
![xstage](schematics/xstage.png)
![rcomp](schematics/rcomp.png)
![refbuf](schematics/refbuf.png)
![tia](schematics/tia.png)
![sf](schematics/sf.png)
![bias](schematics/bias.png)
![Drawn X stage](xstage_layout.png)

## Known limits

LIMITS_PLACEHOLDER
