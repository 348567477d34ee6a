# Design notes

Each entry is a failure met while designing, with its cause and the fix taken. Figures come from
scratch decks run on the schematic at the corner named, unless a project bench is named.

## Pulse generators and edge detector

### pr late or missing near V_aux
- Symptom: with the ratioed fight evaluated once per pulse, pr crept for about 200 ps at 1.2 V
  (70 mV above its threshold) and never fired in time.
- Cause: a current-ratio fight settles in C / (I_flip - I_hold), which is nanoseconds within a few
  tens of mV of V_aux.
- Fix: the fight decides statically, in a detector of about 26 uA with 16 mV of hysteresis, and pr is
  trig gated by its decision. pr is then all or nothing at every supply.

### V_aux moved 0.46 V from 0 to 100 C
- Symptom: with the hold device biased from a long PMOS, V_aux fell by 0.46 V over temperature.
- Cause: the hold current fell with temperature while the flip device sat near its
  zero-temperature-coefficient point.
- Fix: bias through resistors. The rhigh part has a negative temperature coefficient and the rppd
  part a flat one, and their split sets V_aux's drift.

### V_aux spread 0.94 to 1.58 V across corners
- Symptom: a long-channel flip device gave V_aux from 0.94 V to 1.58 V over the five corners.
- Cause: its current is mobility-limited.
- Fix: a shorter flip device (L = 0.4 um) together with the resistor split.

### Unequal trig widths for rising and falling data
- Symptom: trig was 131 ps wide after one data edge and 195 ps after the other.
- Cause: the XOR took the delayed complement through a large pass gate that switched about 22 ps
  ahead of the inverters.
- Fix: minimum-size pass gates, so each complement switches with its signal (127 and 133 ps).

### NOR output too weak, and no pc at slow_cold
- Symptom: a NOR output stage reached only 0.33 V; with the output inverter weakened to make pr
  lead, pc vanished at ss, 1.0 V, 0 C.
- Cause: the NOR's stacked PMOS, and a starved output stage.
- Fix: NAND then inverter, and the lead made by two extra start inverters instead.

### Trim steps not additive
- Symptom: the four trim widths did not step evenly.
- Cause: an NMOS switch in series with each trim capacitor shared charge.
- Fix: PMOS MOS capacitors with source and drain on the trim pin.

## Gate logic and driver

### Gate pulses lost in the buffer chains
- Symptom: with an 80 ps pc, gm, ga and gf stayed near 0 after four to eight stages at 1.04 V and
  below, and gm stretched to 120 ps at 1.32 V.
- Cause: a 1u/2u inverter here is 11 ps plus 1.7 ps per fF, with about 2 fF of gate per um, so every
  stage at a fan-out of 3 or more takes 10 to 20 ps off the pulse.

### Drain 0.3 to 0.6 V above vdd in the middle of the pulse
- Symptom: with a saturated 10-16 um main NMOS the drain crossed vdd while gm was still high.
- Cause: a saturated NMOS is a current source, so the coil and about 200 fF of drain capacitance ring
  undamped, and the coil current reaches twice the NMOS current.
- Fix: a resistor-limited switch, an rppd of about 55 ohm in series with a triode NMOS, which damps
  the tank (Q about 0.7) and sets I_pk = V / (R + R_s + R_on).

### Drain kick at the start of the pulse
- Symptom: 150 to 250 mV above vdd when gf rose, before any coil current.
- Cause: the wide flyback PMOS dumps channel and gate-drain charge onto the floating drain.
- Fix: a short rise dead time, so the main NMOS takes the drain at once.

### Auxiliary leg lowered the coil current
- Symptom: with pr dead, I_pk fell from about 7.6 mA to 6.3 mA and ga ended 20 to 35 ps after gm.
- Cause: the ga gate hung on a node of the gm chain, and its Miller load narrowed gm.
- Fix: the auxiliary leg is a stack, an enable NMOS on ga over a switch NMOS on gm, so it conducts
  only inside the main pulse.

## Receiver

### Kickback through the receive coil became a 48 mV offset
- Symptom: a plain StrongARM with R_damp = R_match = 200 ohm had a mean offset of -48 mV at typical,
  and 0 mV with the coil replaced by a resistor.
- Cause: the input pair draws about 35 fC from each gate as it fires. At inn that charge flows
  through R_match; at inp the coil in parallel with R_damp takes it and rings. Equal resistors are
  not equal impedances at 5 to 10 GHz. Tuning R_match nulled typical but left -14 to +16 mV over
  the corners.
- Fix: PMOS sampling switches and small hold capacitors at the latch inputs, opened at the rising
  clock; the StrongARM fires about 55 ps later from a two-inverter clock, so the kick lands on the
  symmetric hold nodes. Mean offset at typical: +0.3 mV.

### SR latch load made 14 mV of hysteresis
- Symptom: without the coil the threshold sat at +14 mV on a rising ramp.
- Cause: a NAND SR latch on the StrongARM outputs loaded the side of the previous decision more.
- Fix: identical inverters buffer both outputs into a NOR SR latch: 0 +- 0.3 mV.

### Hold nodes settled too slowly
- Symptom: +4.5 mV offset with an 8 um switch and 120 fF hold capacitors.
- Cause: switch resistance times 170 fF is about 100 ps.
- Fix: a smaller hold capacitor, R_damp = R_match = 113 ohm and vcm = 0.8 vdd_rx. A wider switch
  does not help: its clock feedthrough reaches the coil (32 um gave +28 mV).

### Offset spread from the cross-coupled pairs
- Symptom: sigma of 8 mV over 20 samples.
- Cause: with a strong tail at high common mode the input pair drops into triode at once, so the
  cross pairs' mismatch reaches the input almost undivided.
- Fix: a 4 um tail keeps the pair saturated; cross pairs 8u/0.26u. Sigma 3.96 mV over 50 samples,
  3 sigma 11.9 mV, which still misses the 10 mV limit.

### Slow decision
- Symptom: clock to q took 434 ps (+5 mV) and 516 ps (-5 mV) at typical, past the falling edge at
  which the flip-flop acts, and the latch did not regenerate within a cycle at ss, 1.0 V.
- Cause: the small tail, and at 1.0 V, Vtn + |Vtp| close to the supply.
