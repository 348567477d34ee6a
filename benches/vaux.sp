* vaux: supplies at which the ratioed pulse generator's two pulses start to cover the inverter-chain
* pulse: v_lo for pr (the lower auxiliary leg's detector), v_hi for prh (the upper leg's)
.include spice/coil_pair.spice

.param vs={vdd}
.param tt1=0 tt0=1
.options method=gear reltol=1e-4

* the transmitter on its own supply, auxiliary leg enabled
vsup vdd 0 {vs}
vss vss 0 0
vt1 t1 0 {tt1*vs}
vt0 t0 0 {tt0*vs}
vauxen aux_en 0 {vs}

* data: 50 ohm source, 30 ps edges, one rising and one falling edge 1 ns apart
vdin src 0 pwl(0 0 0.4n 0 0.43n {vs} 1.4n {vs} 1.43n 0)
rdin src din 50

xedge din trig vdd vss tx_edge
xcore trig t1 t0 aux_en coil vdd vss tx_core

* coil pair, the receive coil damped as on the receiving die
xcoil vdd coil rx_a 0 coil_pair
xrdamp rx_a 0 0 rppd w=2u l=0.6u b=0 m=1

.control
set num_threads=1
save v(vdd) v(trig) v(xcore.pc) v(xcore.pr) v(xcore.prh) i(vsup)
set bad = 0

* the corner's own supply, default trim (t1 t0 = 0 1)
tran 5p 2.6n
let vc = v(vdd)[length(v(vdd))-1]
let h = vc/2
let pc_r1 = -1
let pc_f1 = -1
let pc_r2 = -1
let pc_f2 = -1
let tg_r1 = -1
let tg_f1 = -1
meas tran pc_r1 when v(xcore.pc)=h rise=1
meas tran pc_f1 when v(xcore.pc)=h fall=1
meas tran pc_r2 when v(xcore.pc)=h rise=2
meas tran pc_f2 when v(xcore.pc)=h fall=2
meas tran tg_r1 when v(trig)=h rise=1
meas tran tg_f1 when v(trig)=h fall=1
meas tran idle_pc max v(xcore.pc) from=0 to=0.35n
meas tran idle_pr max v(xcore.pr) from=0 to=0.35n
meas tran idle_prh max v(xcore.prh) from=0 to=0.35n
meas tran q_idle integ i(vsup) from=0.05n to=0.35n
if pc_r1 < 0 or pc_f1 < pc_r1 or pc_r2 < 0 or pc_f2 < pc_r2 or tg_r1 < 0 or tg_f1 < tg_r1
  echo "vaux: no pc or trig at the corner supply"
  set bad = 1
end
if idle_pc > 0.1*vc or idle_pr > 0.1*vc or idle_prh > 0.1*vc
  echo "vaux: an output is high while din idles"
  set bad = 1
end
let pc_w = (pc_f1 - pc_r1)*1e12
let pc_w2 = (pc_f2 - pc_r2)*1e12
let trig_w = (tg_f1 - tg_r1)*1e12
let idle = -q_idle*vc/0.3e-9*1e6
set pc_w = $&pc_w
set pc_w2 = $&pc_w2
set trig_w = $&trig_w
set idle = $&idle

* widest trim: supply 0.92 to 1.40 V in 40 mV steps (pc must work from 1.00 to 1.32 V), then for
* each pulse (pr, then prh) four bisection steps to 2.5 mV between the highest step where it misses
* pc and the next one. Each tran starts a new plot, so the sweep keeps its results in shell
* variables.
alterparam tt1=1
alterparam tt0=1
set lastfail_lo = 0.88
set lastfail_hi = 0.88
set v_lo = 0
set partial = 0
set coverlist_lo = ( )
set coverlist_hi = ( )
set lo = 0
set hi = 0
set k = 0
while $k < 21
  if $k < 13
    let vnow = 0.92 + 0.04 * $k
  else
    let vnow = ($lo + $hi) / 2
  end
  set vnow = "$&vnow"
  alterparam vs=$vnow
  reset
  tran 5p 2.6n
  let h = $vnow/2
  let pc_r1 = -1
  let pc_f1 = -1
  let pc_r2 = -1
  let pc_f2 = -1
  meas tran pc_r1 when v(xcore.pc)=h rise=1
  meas tran pc_f1 when v(xcore.pc)=h fall=1
  meas tran pc_r2 when v(xcore.pc)=h rise=2
  meas tran pc_f2 when v(xcore.pc)=h fall=2
  if $vnow > 0.995 and $vnow < 1.325
    if pc_r1 < 0 or pc_f1 < pc_r1 or pc_r2 < pc_f1 or pc_f2 < pc_r2
      echo "vaux: pc missing at $vnow V"
      set bad = 1
    end
  end
  * cover of pc by pr (j = 0) and by prh (j = 1): smallest lead or lag, -1e3 where it misses
  let cov = vector(2)
  let j = 0
  while j < 2
    let pr_r1 = -1
    let pr_f1 = -1
    let pr_r2 = -1
    let pr_f2 = -1
    let pr_max = 0
    if j = 0
      meas tran pr_r1 when v(xcore.pr)=h rise=1
      meas tran pr_f1 when v(xcore.pr)=h fall=1
      meas tran pr_r2 when v(xcore.pr)=h rise=2
      meas tran pr_f2 when v(xcore.pr)=h fall=2
      meas tran pr_max max v(xcore.pr) from=0.35n to=2.6n
    else
      meas tran pr_r1 when v(xcore.prh)=h rise=1
      meas tran pr_f1 when v(xcore.prh)=h fall=1
      meas tran pr_r2 when v(xcore.prh)=h rise=2
      meas tran pr_f2 when v(xcore.prh)=h fall=2
      meas tran pr_max max v(xcore.prh) from=0.35n to=2.6n
    end
    let c = -1e3
    if pr_r1 > 0 and pr_f1 > pr_r1 and pr_r2 > pr_f1 and pr_f2 > pr_r2 and pr_max > 0.9*$vnow
      let c = pc_r1 - pr_r1
      if pr_f1 - pc_f1 < c
        let c = pr_f1 - pc_f1
      end
      if pc_r2 - pr_r2 < c
        let c = pc_r2 - pr_r2
      end
      if pr_f2 - pc_f2 < c
        let c = pr_f2 - pc_f2
      end
      let c = c*1e12
    end
    if $k < 13 and c <= 0 and pr_max > 0.1*$vnow
      let np = $partial + 1
      set partial = $&np
    end
    let cov[j] = c
    let j = j + 1
  end
  let c_lo = cov[0]
  let c_hi = cov[1]
  if $k < 13
    if c_lo <= 0
      set lastfail_lo = $vnow
    end
    if c_hi <= 0
      set lastfail_hi = $vnow
    end
    set coverlist_lo = ( $coverlist_lo $&c_lo )
    set coverlist_hi = ( $coverlist_hi $&c_hi )
  end
  if $k > 12 and $k < 17
    if c_lo > 0
      set hi = $vnow
    else
      set lo = $vnow
    end
  end
  if $k > 16
    if c_hi > 0
      set hi = $vnow
    else
      set lo = $vnow
    end
  end

  * the brackets for the bisections, once the coarse steps (pr) and pr's bisection are done
  if $k = 12
    set lo = $lastfail_lo
    let top = $lastfail_lo + 0.04
    set hi = "$&top"
    if $lastfail_lo > 1.395 or $lastfail_lo < 0.9 or $lastfail_hi > 1.395 or $lastfail_hi < 0.9
      echo "vaux: pr or prh never covers pc, or covers it at every supply"
      set bad = 1
      set k = 21
    end
  end
  if $k = 16
    set v_lo = $hi
    set lo = $lastfail_hi
    let top = $lastfail_hi + 0.04
    set hi = "$&top"
  end
  let next = $k + 1
  set k = "$&next"
end
set v_hi = $hi

* smallest lead or lag of each pulse from its threshold + 20 mV to 1.32 V, the worse of the two
let cmin = 1e9
let v_lo = $v_lo
let v_hi = $v_hi
set i = 0
foreach c $coverlist_lo
  let vv = 0.92 + 0.04*$i
  if vv > v_lo + 0.0195 and vv < 1.3205 and $c < cmin
    let cmin = $c
  end
  let ii = $i + 1
  set i = $&ii
end
set i = 0
foreach c $coverlist_hi
  let vv = 0.92 + 0.04*$i
  if vv > v_hi + 0.0195 and vv < 1.3205 and $c < cmin
    let cmin = $c
  end
  let ii = $i + 1
  set i = $&ii
end
if cmin > 1e8 or cmin <= 0
  echo "vaux: no cover above v_lo or v_hi"
  set bad = 1
end

if $bad = 0
  echo "v_lo = $&v_lo"
  echo "v_hi = $&v_hi"
  echo "cover_ps = $&cmin"
  echo "pc_width_ps = $pc_w"
  echo "pc_width_fall_ps = $pc_w2"
  echo "trig_width_ps = $trig_w"
  echo "partial_pr = $partial"
  echo "idle_uw = $idle"
else
  echo "vaux: a measure failed, no figures"
end
.endc
.end
