core_ratio: replica share of the drawn xstage core alone
* The core is held as the conveyor holds it: x from a source at the X level, and p2 and n1 set
* by diode copies of an M3 and an M4 finger at 30 uA whose sources sit on a fixed node at the
* same level. A step of x then moves every finger by its own gm, and the replica fingers' share
* of the change in the x current is printed.

* supply of the fixture
vsup sup 0 {vdd}
vxb xb 0 0.85
vx x 0 0.85

* gate bias from diode copies of one finger of each kind
ip2 sup p2 30u
xdiode3 p2 p2 xb xb sky130_fd_pr__nfet_01v8_lvt l=0.5 w=66 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
in1 n1 0 30u
xdiode4 n1 n1 xb xb sky130_fd_pr__pfet_01v8_lvt l=0.5 w=126 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'

* drains at their levels in the receiver, each through its own 0 V source
vf f 0 1.25
vf1 f1 0 1.25
vdn dn 0 0.62
vdn1 dn1 0 0.62

x1 0 x p2 n1 f f1 dn dn1 xstage

.control
set num_threads=1
dc vx 0.848 0.852 0.002

* replica current against the whole x current, both taken as the change over the step
let replica = (i(vf1) - i(vdn1))
let total = (i(vf) + i(vf1) - i(vdn) - i(vdn1))
let dtotal = total[2] - total[0]
if abs(dtotal) gt 1e-9
  let replica_share = (replica[2] - replica[0])/dtotal
  let finger_ua = -1e6*i(vf1)[1]
  print replica_share finger_ua
else
  echo "core_ratio: the x current does not move with x"
end
.endc
.end
