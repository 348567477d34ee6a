* energy bench: transmitter energy per bit over the supply range, auxiliary legs enabled and not
* The transmitter and its coil pair alone, the receive coil damped by R_damp as on the receiving die.
* The rest of the receiver draws nothing from vsup, and leaving it out moved no energy per bit by
* more than 0.04 % (typical and slow, all trims).
.include spice/tx_top.spice
.include spice/coil_pair.spice
.include benches/common.spice
.param aux_on = 1

* SUPPLY, STRAPS AND DATA SOURCE, as benches/fixture.spice
vsup vdd 0 {vdd}
vstrap1 t1 0 {trim_t1 * vdd}
vstrap0 t0 0 {trim_t0 * vdd}
vauxen aux_en 0 {aux_on * vdd}
rdin din_source din 50
xtx din t1 t0 aux_en coil vdd 0 tx_top
xcoil vdd coil inp vcm coil_pair
xrdamp inp vcm 0 rppd w=2u l=0.6u b=0 m=1
vvcm vcm 0 {vcm}

* DATA: ALTERNATING FROM 1 NS, ONE EDGE A BIT
vdin din_source 0 pwl(0 0 0.985n 0 1.015n {vdd} 1.985n {vdd} 2.015n 0 2.985n 0 3.015n {vdd}
+ 3.985n {vdd} 4.015n 0 4.985n 0 5.015n {vdd} 5.985n {vdd} 6.015n 0 6.985n 0 7.015n {vdd})

.control
save v(vdd) v(xtx.xcore.ga) v(xtx.xcore.gu) i(vsup) i(l.xcoil.ltx)

* FOUR WHOLE BITS IN STEADY STATE, AFTER TWO, THE SUPPLY STEPPED FROM 1.00 TO 1.32 V IN 40 MV
* Every tran opens a new plot, so the sweep keeps its results in shell variables. Where ga and gu
* stayed under a tenth of the supply with the legs enabled, the main leg drove alone in that run, and
* it gives the legs-off figure too; the legs-off run is simulated only where a gate rose above that.
* state_N: the legs that fired at step N with aux_en high (0 main alone, 1 upper leg, 2 both).
set energies_on = ( )
set energies_off = ( )
set quiet = ( )
set extra = 0
set missing = 0
set v_lo_step = 0.98
set v_hi_step = 0.98
set legs = ( 1 0 )
foreach leg $legs
  set step = 0
  foreach level 1.00 1.04 1.08 1.12 1.16 1.20 1.24 1.28 1.32
    let slot = $step + 1
    set slot = $&slot
    set simulate = 1
    if $leg = 0
      if $quiet[$slot] = 1
        set simulate = 0
      end
    end
    if $simulate = 1
      alterparam vdd = $level
      alterparam aux_on = $leg
      reset
      tran 1p 8n 0 5p
      let charge = 1
      meas tran charge integ i(vsup) from=3.5n to=7.5n
      if charge > 0
        echo "the supply charge has the wrong sign"
        quit 1
      end
      let energy_pj = -charge * $level / 4 * 1e12

      * coil pulses: rising crossings of a quarter of the peak inside the window
      let coil_current = i(l.xcoil.ltx)
      let peak = -1
      meas tran peak max coil_current from=3.5n to=7.5n
      if peak <= 0
        echo "no coil current at $level V"
        quit 1
      end
      let samples = length(time)
      let above = coil_current gt (0.25 * peak)
      let inside = (time gt 3.5n) * (time lt 7.5n)
      let now = above[1, samples - 1] * inside[1, samples - 1]
      let before = above[0, samples - 2]
      let crossings = floor(mean((now gt before) * now) * (samples - 1) + 0.5)
      let extra_here = crossings - 4
      if extra_here > 0
        let total = $extra + extra_here
        set extra = $&total
      end
      if extra_here < 0
        let total = $missing - extra_here
        set missing = $&total
      end

      let gate_peak = 0
      let upper_peak = 0
      meas tran gate_peak max v(xtx.xcore.ga) from=3.5n to=7.5n
      meas tran upper_peak max v(xtx.xcore.gu) from=3.5n to=7.5n
      if $leg = 1
        set energies_on = ( $energies_on $&energy_pj )
        echo "energy_aux_pj_$step = $&energy_pj"
        let state = 0
        if upper_peak > 0.5 * $level
          let state = 1
          let last = $level + 0.02
          set v_hi_step = $&last
        end
        if gate_peak > 0.5 * $level
          let state = state + 1
          let last = $level + 0.02
          set v_lo_step = $&last
        end
        echo "state_$step = $&state"
        if gate_peak < 0.1 * $level and upper_peak < 0.1 * $level
          set quiet = ( $quiet 1 )
        else
          set quiet = ( $quiet 0 )
        end
      else
        set energies_off = ( $energies_off $&energy_pj )
        echo "energy_noaux_pj_$step = $&energy_pj"
      end
    else
      set energies_off = ( $energies_off $energies_on[$slot] )
      echo "energy_noaux_pj_$step = $energies_on[$slot]"
    end
    let next = $step + 1
    set step = $&next
  end
end

* RATIOS
let most = 0
let least = 1e9
foreach energy $energies_on
  if $energy > most
    let most = $energy
  end
  if $energy < least
    let least = $energy
  end
end
let ratio = most / least
let most = 0
let least = 1e9
foreach energy $energies_off
  if $energy > most
    let most = $energy
  end
  if $energy < least
    let least = $energy
  end
end
echo "ratio = $&ratio"
if most > 0
  let ratio_noaux = most / least
  echo "ratio_noaux = $&ratio_noaux"
end
echo "v_lo_step = $v_lo_step"
echo "v_hi_step = $v_hi_step"
echo "extra_pulses = $extra"
echo "missing_pulses = $missing"
.endc
.end
