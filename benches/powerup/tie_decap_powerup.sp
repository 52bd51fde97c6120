* SABLE tie and decap power-up

* run.sh copies this deck and tie_circuits.sp to build/powerup/CORNER/ and
* writes models.spice, options.spice and corner.spice there. corner.spice sets vdd and the
* temperature.
.include models.spice
.include corner.spice
.include tie_circuits.sp
.include options.spice
* Gear integration keeps the long holds after the ramp stable.
.options method=gear

* set the ramp and the times of the two capacitance steps
.param t_ramp=10u t_early=11u t_late=150u dv=10m t_hold=2u t_edge=10n

* ramp the supply from 0 V with a 10 mV step at each capacitance time
Vpwr vpwr 0 dc {vdd} ac 1 pwl(0 0 {t_ramp} {vdd}
+ {t_early} {vdd} {t_early+t_edge} {vdd+dv} {t_early+t_hold} {vdd+dv} {t_early+t_hold+t_edge} {vdd}
+ {t_late} {vdd} {t_late+t_edge} {vdd+dv} {t_late+t_hold} {vdd+dv} {t_late+t_hold+t_edge} {vdd})

* report levels for the control block
Vlevel level 0 {vdd}
Vstep step 0 {dv}

* Feed each circuit through its own ammeter, so its supply current is its own.
* Integrate each current on 1 fF, so v(q_NAME) is the charge drawn in fC. The
* integrator uses the simulator's own formula, so it gives the charge exactly
* where a meas INTEG of the sampled current is off by up to 10%. Its 1 ms
* discharge keeps the operating point solvable and cancels in the step charge.
Vamp_pair_decap vpwr s_pair_decap 0
Fq_pair_decap 0 q_pair_decap Vamp_pair_decap 1
Cq_pair_decap q_pair_decap 0 1f
Rq_pair_decap q_pair_decap 0 1e12
Xpair_decap 0 0 s_pair_decap s_pair_decap hi_pair_decap lo_pair_decap pair
Xpair_decap_caps 0 0 s_pair_decap s_pair_decap hi_pair_decap lo_pair_decap caps

Vamp_cells_decap vpwr s_cells_decap 0
Fq_cells_decap 0 q_cells_decap Vamp_cells_decap 1
Cq_cells_decap q_cells_decap 0 1f
Rq_cells_decap q_cells_decap 0 1e12
Xcells_decap_hi 0 0 s_cells_decap s_cells_decap hi_cells_decap tiehi
Xcells_decap_lo 0 0 s_cells_decap s_cells_decap lo_cells_decap tielo
Xcells_decap_caps 0 0 s_cells_decap s_cells_decap hi_cells_decap lo_cells_decap caps

Vamp_diode_decap vpwr s_diode_decap 0
Fq_diode_decap 0 q_diode_decap Vamp_diode_decap 1
Cq_diode_decap q_diode_decap 0 1f
Rq_diode_decap q_diode_decap 0 1e12
Xdiode_decap_hi 0 0 s_diode_decap s_diode_decap hi_diode_decap tiehi_diode
Xdiode_decap_lo 0 0 s_diode_decap s_diode_decap lo_diode_decap tielo_diode
Xdiode_decap_caps 0 0 s_diode_decap s_diode_decap hi_diode_decap lo_diode_decap caps

Vamp_pair_alone vpwr s_pair_alone 0
Fq_pair_alone 0 q_pair_alone Vamp_pair_alone 1
Cq_pair_alone q_pair_alone 0 1f
Rq_pair_alone q_pair_alone 0 1e12
Xpair_alone 0 0 s_pair_alone s_pair_alone hi_pair_alone lo_pair_alone pair

Vamp_cells_alone vpwr s_cells_alone 0
Fq_cells_alone 0 q_cells_alone Vamp_cells_alone 1
Cq_cells_alone q_cells_alone 0 1f
Rq_cells_alone q_cells_alone 0 1e12
Xcells_alone_hi 0 0 s_cells_alone s_cells_alone hi_cells_alone tiehi
Xcells_alone_lo 0 0 s_cells_alone s_cells_alone lo_cells_alone tielo

Vamp_diode_alone vpwr s_diode_alone 0
Fq_diode_alone 0 q_diode_alone Vamp_diode_alone 1
Cq_diode_alone q_diode_alone 0 1f
Rq_diode_alone q_diode_alone 0 1e12
Xdiode_alone_hi 0 0 s_diode_alone s_diode_alone hi_diode_alone tiehi_diode
Xdiode_alone_lo 0 0 s_diode_alone s_diode_alone lo_diode_alone tielo_diode

Vamp_cells_inputs vpwr s_cells_inputs 0
Fq_cells_inputs 0 q_cells_inputs Vamp_cells_inputs 1
Cq_cells_inputs q_cells_inputs 0 1f
Rq_cells_inputs q_cells_inputs 0 1e12
Xcells_inputs_hi 0 0 s_cells_inputs s_cells_inputs hi_cells_inputs tiehi
Xcells_inputs_lo 0 0 s_cells_inputs s_cells_inputs lo_cells_inputs tielo
Xcells_inputs_hi_load 0 0 s_cells_inputs s_cells_inputs hi_cells_inputs inputs
Xcells_inputs_lo_load 0 0 s_cells_inputs s_cells_inputs lo_cells_inputs inputs

Vamp_diode_inputs vpwr s_diode_inputs 0
Fq_diode_inputs 0 q_diode_inputs Vamp_diode_inputs 1
Cq_diode_inputs q_diode_inputs 0 1f
Rq_diode_inputs q_diode_inputs 0 1e12
Xdiode_inputs_hi 0 0 s_diode_inputs s_diode_inputs hi_diode_inputs tiehi_diode
Xdiode_inputs_lo 0 0 s_diode_inputs s_diode_inputs lo_diode_inputs tielo_diode
Xdiode_inputs_hi_load 0 0 s_diode_inputs s_diode_inputs hi_diode_inputs inputs
Xdiode_inputs_lo_load 0 0 s_diode_inputs s_diode_inputs lo_diode_inputs inputs

* Load the ties with four decaps to find the margin of each tie circuit.
Vamp_cells_decap16 vpwr s_cells_decap16 0
Fq_cells_decap16 0 q_cells_decap16 Vamp_cells_decap16 1
Cq_cells_decap16 q_cells_decap16 0 1f
Rq_cells_decap16 q_cells_decap16 0 1e12
Xcells_decap16_hi 0 0 s_cells_decap16 s_cells_decap16 hi_cells_decap16 tiehi
Xcells_decap16_lo 0 0 s_cells_decap16 s_cells_decap16 lo_cells_decap16 tielo
Xcells_decap16_caps0 0 0 s_cells_decap16 s_cells_decap16 hi_cells_decap16 lo_cells_decap16 caps
Xcells_decap16_caps1 0 0 s_cells_decap16 s_cells_decap16 hi_cells_decap16 lo_cells_decap16 caps
Xcells_decap16_caps2 0 0 s_cells_decap16 s_cells_decap16 hi_cells_decap16 lo_cells_decap16 caps
Xcells_decap16_caps3 0 0 s_cells_decap16 s_cells_decap16 hi_cells_decap16 lo_cells_decap16 caps

Vamp_diode_decap16 vpwr s_diode_decap16 0
Fq_diode_decap16 0 q_diode_decap16 Vamp_diode_decap16 1
Cq_diode_decap16 q_diode_decap16 0 1f
Rq_diode_decap16 q_diode_decap16 0 1e12
Xdiode_decap16_hi 0 0 s_diode_decap16 s_diode_decap16 hi_diode_decap16 tiehi_diode
Xdiode_decap16_lo 0 0 s_diode_decap16 s_diode_decap16 lo_diode_decap16 tielo_diode
Xdiode_decap16_caps0 0 0 s_diode_decap16 s_diode_decap16 hi_diode_decap16 lo_diode_decap16 caps
Xdiode_decap16_caps1 0 0 s_diode_decap16 s_diode_decap16 hi_diode_decap16 lo_diode_decap16 caps
Xdiode_decap16_caps2 0 0 s_diode_decap16 s_diode_decap16 hi_diode_decap16 lo_diode_decap16 caps
Xdiode_decap16_caps3 0 0 s_diode_decap16 s_diode_decap16 hi_diode_decap16 lo_diode_decap16 caps

* Tie the capacitor gates straight to the rails for the biased reference only.
Vamp_rails_decap vpwr s_rails_decap 0
Fq_rails_decap 0 q_rails_decap Vamp_rails_decap 1
Cq_rails_decap q_rails_decap 0 1f
Rq_rails_decap q_rails_decap 0 1e12
Xrails_decap_caps 0 0 s_rails_decap s_rails_decap s_rails_decap 0 caps

.control
set num_threads=1
set tied = ( pair_decap cells_decap diode_decap pair_alone cells_alone diode_alone cells_inputs diode_inputs cells_decap16 diode_decap16 )
set all = ( $tied rails_decap )

* Ramp in 10 us, 1 us and 100 ns with 5 ns steps to 200 us, then in 10 us
* with 10 us steps to 1 s. Steps of 10 us bring a release that comes some
* microseconds after the ramp up to 20% early, and one after milliseconds
* under 1% early, so the 5 ns runs give the times wherever they settle.
set ramps = ( 10u 1u 100n 10u )
set stops = ( 200u 200u 200u 1 )
set maxsteps = ( 5n 5n 5n 10u )
set earlies = ( 11u 2u 1.1u 11u )
set lates = ( 150u 150u 150u 990m )
let run = 0
while run < 4
  let run = run + 1
  set ramp = "$ramps[$&run]"
  set stop = "$stops[$&run]"
  set maxstep = "$maxsteps[$&run]"
  set early = "$earlies[$&run]"
  set late = "$lates[$&run]"
  alterparam t_ramp = $ramp
  alterparam t_early = $early
  alterparam t_late = $late
  reset

  * start from all nodes at 0 V
  tran 1n $stop 0 $maxstep uic
  let vdd = v(level)[0]
  let dv = v(step)[0]
  let hi_level = 0.9 * vdd
  let lo_level = 0.1 * vdd
  let last = length(time) - 1
  meas tran t_vpwr90 WHEN v(vpwr)=$&hi_level RISE=1
  set label = "powerup run $&run ramp $ramp stop $stop"
  echo "$label vdd $&vdd vpwr90 $&t_vpwr90"

  * find the last 90% crossing of HI and 10% crossing of LO
  foreach name $tied
    let hi_end = v(hi_$name)[last]
    let lo_end = v(lo_$name)[last]
    let lo_peak = vecmax(v(lo_$name))
    let hi_time = -1
    let lo_time = -1
    if hi_end > hi_level
      meas tran hi_cross WHEN v(hi_$name)=$&hi_level RISE=LAST
      let hi_time = hi_cross
    end
    if lo_end < lo_level
      let lo_time = 0
      if lo_peak > lo_level
        meas tran lo_cross WHEN v(lo_$name)=$&lo_level FALL=LAST
        let lo_time = lo_cross
      end
    end
    echo "$label $name hi90 $&hi_time lo10 $&lo_time lo_peak $&lo_peak hi_end $&hi_end lo_end $&lo_end"
  end

  * Take the charge of each 10 mV step less the charge of as long a time before
  * it, because a trapped tie draws a leakage current that charges its output.
  * The late windows are whole microseconds, because echo and meas carry only
  * six digits of a time near 1 s.
  let early_from = $early - 55n
  let early_at = $early - 5n
  let early_to = $early + 45n
  let late_from = $late - 3u
  let late_at = $late - 1u
  let late_to = $late + 1u
  foreach name $all
    meas tran q0 FIND v(q_$name) AT=$&early_from
    meas tran q1 FIND v(q_$name) AT=$&early_at
    meas tran q2 FIND v(q_$name) AT=$&early_to
    let c_early = (q2 - 2 * q1 + q0) * 1e-15 / dv
    meas tran q0 FIND v(q_$name) AT=$&late_from
    meas tran q1 FIND v(q_$name) AT=$&late_at
    meas tran q2 FIND v(q_$name) AT=$&late_to
    let c_late = (q2 - 2 * q1 + q0) * 1e-15 / dv
    echo "$label $name c_early $&c_early c_late $&c_late"
  end
end

* bias at the DC operating point
op
foreach name $all
  let leak = i(vamp_$name)
  echo "powerup biased $name leakage $&leak"
end
ac lin 1 1meg 1meg
foreach name $all
  let c_biased = imag(i(vamp_$name)) / (2 * pi * 1e6)
  echo "powerup biased $name c_biased $&c_biased"
end
.endc
.end
