* beadriver supply rejection, both ranges, 1 kHz and 100 kHz
.include benches/harness.sp
* PSRR is referred to the input: 20 log10(|v(VOUT)/v(VIN)| / |v(VOUT)/v(VDD)|), the closed-loop gain
* from the VIN pin over the gain from the VDD pin, each from its own AC run.
.param range_level = 0
Vsrc src 0 dc {vdd/2} ac 0
Xdut vdd 0 iref vcm vin vout range en x16 chop auto clk chopstate beadriver

* VCM and IREF come from clean references, so their sources carry no ripple.

* RANGE high follows VDD, as from a logic gate on the same supply.
Erange range 0 vdd 0 {range_level}

.include spice/beadriver.spice

.control
save vdd vin vout

* range -1, then -4
foreach level 0 1
  alterparam range_level = $level
  reset

  * each frequency: supply run, then signal run
  foreach frequency 1k 100k
    alter @vdd[acmag] = 1
    alter @vsrc[acmag] = 0
    ac lin 1 $frequency $frequency
    set supply_run = $curplot
    alter @vdd[acmag] = 0
    alter @vsrc[acmag] = 1
    ac lin 1 $frequency $frequency
    let psrr_db = 20 * log10(mag(v(vout) / v(vin)) / mag({$supply_run}.v(vout) / {$supply_run}.v(vdd)))
    if $level = 0
      echo "psrr_m1_{$frequency}_db = $&psrr_db"
    else
      echo "psrr_m4_{$frequency}_db = $&psrr_db"
    end
  end
end
.endc
.end
