* SABLE tie load power-up

* run.sh copies this deck and tie_circuits.sp to build/powerup/CORNER/ next to
* models.spice and corner.spice.
.include models.spice
.include corner.spice
.include tie_circuits.sp
.include options.spice
* Gear integration keeps the long holds after the ramp stable.
.options method=gear

* ramp the supply from 0 V
.param t_ramp=10u
Vpwr vpwr 0 pwl(0 0 {t_ramp} {vdd})
Vlevel level 0 {vdd}

* load a cells tie pair with 16 decap columns
Xcells16_hi 0 0 vpwr vpwr hi_cells16 tiehi
Xcells16_lo 0 0 vpwr vpwr lo_cells16 tielo
Xcells16_caps0 0 0 vpwr vpwr hi_cells16 lo_cells16 caps
Xcells16_caps1 0 0 vpwr vpwr hi_cells16 lo_cells16 caps
Xcells16_caps2 0 0 vpwr vpwr hi_cells16 lo_cells16 caps
Xcells16_caps3 0 0 vpwr vpwr hi_cells16 lo_cells16 caps

* load a diode tie pair with 16 decap columns
Xdiode16_hi 0 0 vpwr vpwr hi_diode16 tiehi_diode
Xdiode16_lo 0 0 vpwr vpwr lo_diode16 tielo_diode
Xdiode16_caps0 0 0 vpwr vpwr hi_diode16 lo_diode16 caps
Xdiode16_caps1 0 0 vpwr vpwr hi_diode16 lo_diode16 caps
Xdiode16_caps2 0 0 vpwr vpwr hi_diode16 lo_diode16 caps
Xdiode16_caps3 0 0 vpwr vpwr hi_diode16 lo_diode16 caps

* load a cells tie pair with 64 decap columns
Xcells64_hi 0 0 vpwr vpwr hi_cells64 tiehi
Xcells64_lo 0 0 vpwr vpwr lo_cells64 tielo
Xcells64_caps0 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps1 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps2 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps3 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps4 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps5 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps6 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps7 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps8 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps9 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps10 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps11 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps12 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps13 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps14 0 0 vpwr vpwr hi_cells64 lo_cells64 caps
Xcells64_caps15 0 0 vpwr vpwr hi_cells64 lo_cells64 caps

* load a diode tie pair with 64 decap columns
Xdiode64_hi 0 0 vpwr vpwr hi_diode64 tiehi_diode
Xdiode64_lo 0 0 vpwr vpwr lo_diode64 tielo_diode
Xdiode64_caps0 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps1 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps2 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps3 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps4 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps5 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps6 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps7 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps8 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps9 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps10 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps11 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps12 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps13 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps14 0 0 vpwr vpwr hi_diode64 lo_diode64 caps
Xdiode64_caps15 0 0 vpwr vpwr hi_diode64 lo_diode64 caps

* load a cells tie pair with 256 decap columns
Xcells256_hi 0 0 vpwr vpwr hi_cells256 tiehi
Xcells256_lo 0 0 vpwr vpwr lo_cells256 tielo
Xcells256_caps0 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps1 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps2 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps3 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps4 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps5 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps6 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps7 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps8 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps9 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps10 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps11 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps12 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps13 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps14 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps15 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps16 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps17 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps18 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps19 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps20 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps21 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps22 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps23 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps24 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps25 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps26 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps27 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps28 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps29 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps30 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps31 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps32 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps33 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps34 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps35 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps36 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps37 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps38 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps39 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps40 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps41 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps42 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps43 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps44 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps45 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps46 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps47 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps48 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps49 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps50 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps51 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps52 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps53 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps54 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps55 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps56 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps57 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps58 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps59 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps60 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps61 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps62 0 0 vpwr vpwr hi_cells256 lo_cells256 caps
Xcells256_caps63 0 0 vpwr vpwr hi_cells256 lo_cells256 caps

* load a diode tie pair with 256 decap columns
Xdiode256_hi 0 0 vpwr vpwr hi_diode256 tiehi_diode
Xdiode256_lo 0 0 vpwr vpwr lo_diode256 tielo_diode
Xdiode256_caps0 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps1 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps2 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps3 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps4 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps5 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps6 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps7 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps8 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps9 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps10 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps11 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps12 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps13 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps14 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps15 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps16 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps17 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps18 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps19 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps20 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps21 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps22 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps23 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps24 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps25 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps26 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps27 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps28 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps29 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps30 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps31 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps32 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps33 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps34 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps35 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps36 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps37 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps38 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps39 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps40 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps41 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps42 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps43 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps44 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps45 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps46 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps47 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps48 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps49 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps50 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps51 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps52 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps53 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps54 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps55 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps56 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps57 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps58 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps59 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps60 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps61 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps62 0 0 vpwr vpwr hi_diode256 lo_diode256 caps
Xdiode256_caps63 0 0 vpwr vpwr hi_diode256 lo_diode256 caps

.control
set num_threads=1
set loaded = ( cells16 diode16 cells64 diode64 cells256 diode256 )

* ramp in 10 us and in 100 ns from all nodes at 0 V
foreach ramp 10u 100n
  alterparam t_ramp = $ramp
  reset
  tran 1n 40u 0 5n uic
  let vdd = v(level)[0]
  let hi_level = 0.9 * vdd
  let lo_level = 0.1 * vdd
  let last = length(time) - 1
  meas tran t_vpwr90 WHEN v(vpwr)=$&hi_level RISE=1
  set label = "powerup load ramp $ramp"
  echo "$label vdd $&vdd vpwr90 $&t_vpwr90"

  * find the last 90% crossing of HI and 10% crossing of LO
  foreach name $loaded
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
end
.endc
.end
