* SABLE P/N ratio by FO4 delay

* sable.sizing copies this deck to build/sizing/ and writes sky130_tt.spice there.
* That file holds the includes of the tt section of the kit's combined library,
* because a .lib of the combined file reads every corner and costs 8 s a start.
.include sky130_tt.spice
.include cells.sp
.param wn=0.42 pn=2 fs=1
.include options.spice
.temp 25

Vdd vdd 0 1.8

* drive a rise then a fall through two driver stages
Vsrc src 0 PULSE(0 1.8 50p 40p 40p 500p 2n)

* load the X1 inverter under test with FO4
Xdrive src in vdd sizing_drive
Xdut in out vdd sizing_inv
Xload out vdd sizing_load

* bias one device of each kind at 0.42 um for its saturation current
Vdn dn 0 1.8
Vgn gn 0 1.8
Xidn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vdp dp 0 0
Vgp gp 0 0
Xidp dp gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.control
set num_threads=1

* step the ratio from 1 to 4
set best_mean = 1
set best_ratio = 1
setplot const
let ratio = 1
while ratio < 4.0001
  alterparam pn = $&ratio
  reset
  tran 2p 1.2n
  meas tran tphl TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
  meas tran tplh TRIG v(in) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1
  echo "sizing pn $&ratio tphl $&tphl tplh $&tplh"
  let mean = (tphl + tplh) / 2
  if mean < $best_mean
    set best_mean = "$&mean"
    set best_ratio = "$&ratio"
  end
  setplot const
  let ratio = ratio + 0.1
end

* add the half steps on either side of the best ratio
setplot const
let ratio = $best_ratio - 0.05
while ratio < $best_ratio + 0.1
  alterparam pn = $&ratio
  reset
  tran 2p 1.2n
  meas tran tphl TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1
  meas tran tplh TRIG v(in) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1
  echo "sizing pn $&ratio tphl $&tphl tplh $&tplh"
  setplot const
  let ratio = ratio + 0.1
end

* report the saturation currents
op
let idsat_n = -i(Vdn)
let idsat_p = i(Vdp)
echo "sizing idsat_nfet $&idsat_n idsat_pfet $&idsat_p"
.endc
.end
