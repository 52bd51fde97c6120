* SABLE stack factor of three series pfets

* sable.sizing copies this deck to build/sizing/ and writes sky130_tt.spice
* (the tt section of the kit's combined library) and chosen_pn.spice there.
.include sky130_tt.spice
.include chosen_pn.spice
.include cells.sp
.param wn=0.42 fs=1
.include options.spice
.temp 25

Vdd vdd 0 1.8

* drive a falling input through two driver stages
Vsrc src 0 PULSE(1.8 0 50p 40p 40p 1n 2n)

* time the X1 inverter for the reference rise
Xref_drive src ref_in vdd sizing_drive
Xref ref_in ref_out vdd sizing_inv
Xref_load ref_out vdd sizing_load

* Every gate input is an ideal copy of the reference input, so the stacks see
* exactly the FO4 edge of the inverter however large their gates grow.

* switch input 1 next to the output, the others on
Ecopy1 in1 0 ref_in 0 1
Xgate1 in1 0 0 out1 vdd sizing_nor3
Xload1 out1 vdd sizing_load

* switch input 2, the others on
Ecopy2 in2 0 ref_in 0 1
Xgate2 0 in2 0 out2 vdd sizing_nor3
Xload2 out2 vdd sizing_load

* switch input 3 next to the rail, the others on
Ecopy3 in3 0 ref_in 0 1
Xgate3 0 0 in3 out3 vdd sizing_nor3
Xload3 out3 vdd sizing_load

.control
set num_threads=1

* widen the stack until its worst input beats the reference
setplot const
let factor = 1
while factor < 10.0001
  alterparam fs = $&factor
  reset
  tran 2p 600p
  meas tran ref TRIG v(ref_in) VAL=0.9 FALL=1 TARG v(ref_out) VAL=0.9 RISE=1
  meas tran pos1 TRIG v(in1) VAL=0.9 FALL=1 TARG v(out1) VAL=0.9 RISE=1
  meas tran pos2 TRIG v(in2) VAL=0.9 FALL=1 TARG v(out2) VAL=0.9 RISE=1
  meas tran pos3 TRIG v(in3) VAL=0.9 FALL=1 TARG v(out3) VAL=0.9 RISE=1
  echo "sizing fs $&factor ref $&ref pos1 $&pos1 pos2 $&pos2 pos3 $&pos3"
  let worst = pos1
  if pos2 > worst
    let worst = pos2
  end
  if pos3 > worst
    let worst = pos3
  end
  if worst < ref
    break
  end
  setplot const
  let factor = factor * 1.1
end
.endc
.end
