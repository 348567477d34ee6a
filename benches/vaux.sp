* vaux: supply at which the ratioed pulse generator starts to cover the inverter-chain pulse

.param vs={vdd}
.param tt1=0 tt0=1
.options method=gear reltol=1e-4

* the three blocks on their own supply; loads and source on others
vsup vdd 0 {vs}
vload vdd_load 0 {vs}
vss vss 0 0
vt1 t1 0 {tt1*vs}
vt0 t0 0 {tt0*vs}

* data: 50 ohm source, 30 ps edges, one rising and one falling edge 1 ns apart
vdin src 0 pwl(0 0 0.4n 0 0.43n {vs} 1.4n {vs} 1.43n 0)
rdin src din 50

xedge din trig vdd vss tx_edge
xpgc trig t1 t0 pc vdd vss tx_pgc
xpgr trig pr vdd vss tx_pgr

* tx_xorbuf inputs: one inverter each plus 2 fF of wire
xpc_n pc_load pc vss vss sg13_lv_nmos w=1u l=0.13u
xpc_p pc_load pc vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
cpc pc 0 2f
xpr_n pr_load pr vss vss sg13_lv_nmos w=1u l=0.13u
xpr_p pr_load pr vdd_load vdd_load sg13_lv_pmos w=2u l=0.13u
cpr pr 0 2f

.control
set num_threads=1
save v(vdd) v(din) v(trig) v(pc) v(pr) i(vsup)
set bad = 0

* the corner's own supply, default trim (t1 t0 = 0 1)
tran 2p 2.6n
let vc = v(vdd)[length(v(vdd))-1]
let h = vc/2
let pc_r1 = -1
let pc_f1 = -1
let pc_r2 = -1
let pc_f2 = -1
let tg_r1 = -1
let tg_f1 = -1
meas tran pc_r1 when v(pc)=h rise=1
meas tran pc_f1 when v(pc)=h fall=1
meas tran pc_r2 when v(pc)=h rise=2
meas tran pc_f2 when v(pc)=h fall=2
meas tran tg_r1 when v(trig)=h rise=1
meas tran tg_f1 when v(trig)=h fall=1
meas tran idle_pc max v(pc) from=0 to=0.35n
meas tran idle_pr max v(pr) from=0 to=0.35n
meas tran q_idle integ i(vsup) from=0.05n to=0.35n
meas tran q_bit integ i(vsup) from=0.35n to=1.35n
if pc_r1 < 0 or pc_f1 < pc_r1 or pc_r2 < 0 or pc_f2 < pc_r2 or tg_r1 < 0 or tg_f1 < tg_r1
  echo "vaux: no pc or trig at the corner supply"
  set bad = 1
end
if idle_pc > 0.1*vc or idle_pr > 0.1*vc
  echo "vaux: an output is high while din idles"
  set bad = 1
end
let pc_w = (pc_f1 - pc_r1)*1e12
let pc_w2 = (pc_f2 - pc_r2)*1e12
let trig_w = (tg_f1 - tg_r1)*1e12
let e_bit = -q_bit*vc*1e15
let e_static = -q_idle*vc*1e15/0.3
set pc_w = $&pc_w
set pc_w2 = $&pc_w2
set trig_w = $&trig_w
set e_bit = $&e_bit
set e_static = $&e_static

* widest trim, supply 0.90 to 1.40 V in 10 mV steps; pc must work from 1.00 to 1.32 V
* each tran starts a new plot, so the sweep keeps its results in shell variables
alterparam tt1=1
alterparam tt0=1
set lastfail = 0.89
set partial = 0
set vlist = ( 0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.00 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.10 1.11 1.12 1.13 1.14 1.15 1.16 1.17 1.18 1.19 1.20 1.21 1.22 1.23 1.24 1.25 1.26 1.27 1.28 1.29 1.30 1.31 1.32 1.33 1.34 1.35 1.36 1.37 1.38 1.39 1.40 )
set coverlist = ( )
foreach vnow $vlist
  alterparam vs=$vnow
  reset
  tran 2p 2.6n
  let h = $vnow/2
  let pc_r1 = -1
  let pc_f1 = -1
  let pc_r2 = -1
  let pc_f2 = -1
  let pr_r1 = -1
  let pr_f1 = -1
  let pr_r2 = -1
  let pr_f2 = -1
  meas tran pc_r1 when v(pc)=h rise=1
  meas tran pc_f1 when v(pc)=h fall=1
  meas tran pc_r2 when v(pc)=h rise=2
  meas tran pc_f2 when v(pc)=h fall=2
  meas tran pr_r1 when v(pr)=h rise=1
  meas tran pr_f1 when v(pr)=h fall=1
  meas tran pr_r2 when v(pr)=h rise=2
  meas tran pr_f2 when v(pr)=h fall=2
  meas tran pr_max max v(pr) from=0.35n to=2.6n
  if $vnow > 0.995 and $vnow < 1.325
    if pc_r1 < 0 or pc_f1 < pc_r1 or pc_r2 < pc_f1 or pc_f2 < pc_r2
      echo "vaux: pc missing at $vnow V"
      set bad = 1
    end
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
  if c <= 0
    set lastfail = $vnow
    if pr_max > 0.1*$vnow
      let np = $partial + 1
      set partial = $&np
    end
  end
  set coverlist = ( $coverlist $&c )
end

* lowest supply above which every step covers pc, then one bisection step to 5 mV
let vaux = $lastfail + 0.01
if vaux > 1.405 or vaux < 0.905
  echo "vaux: pr never covers pc, or covers it at every supply"
  set bad = 1
end
set vaux = $&vaux
if $bad = 0
  let vtry = $vaux - 0.005
  set vtry = $&vtry
  alterparam vs=$vtry
  reset
  tran 2p 2.6n
  let h = $vtry/2
  let pc_r1 = -1
  let pc_f1 = -1
  let pr_r1 = -1
  let pr_f1 = -1
  meas tran pc_r1 when v(pc)=h rise=1
  meas tran pc_f1 when v(pc)=h fall=1
  meas tran pr_r1 when v(pr)=h rise=1
  meas tran pr_f1 when v(pr)=h fall=1
  meas tran pr_max max v(pr) from=0.35n to=2.6n
  if pr_r1 > 0 and pr_r1 < pc_r1 and pr_f1 > pc_f1 and pr_max > 0.9*$vtry
    set vaux = $vtry
  end
end

* smallest lead or lag from v_aux + 20 mV to 1.32 V
let cmin = 1e9
let vaux = $vaux
set i = 0
foreach c $coverlist
  let vv = 0.9 + 0.01*$i
  if vv > vaux + 0.0195 and vv < 1.3205 and $c < cmin
    let cmin = $c
  end
  let ii = $i + 1
  set i = $&ii
end
if cmin > 1e8 or cmin <= 0
  echo "vaux: no cover above v_aux"
  set bad = 1
end

if $bad = 0
  echo "v_aux = $&vaux"
  echo "cover_ps = $&cmin"
  echo "pc_width_ps = $pc_w"
  echo "pc_width_fall_ps = $pc_w2"
  echo "trig_width_ps = $trig_w"
  echo "partial_pr = $partial"
  echo "e_bit_fj = $e_bit"
  echo "e_static_fj = $e_static"
else
  echo "vaux: a measure failed, no figures"
end
.endc
.end
