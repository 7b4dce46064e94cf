* resamp: mgs_resamp closed-loop gain, swing, common mode, settling, open-loop gain and power
*
* The amplifier sees what the converter gives it (architecture section 3), three frames of 100 ns:
*   t = 20 ns   c9 rise   amp = 1 (bias current on)
*   t = 23.125  c9 fall   rst = 0 (input reset and Cf short open)
*   t = 26.25   c10 rise  top plates reset to vcm (ideal source, 0.2 ns edge); chg closes
*   t = 57.5    c15 rise  chg opens
*   t = 60.625  c15 fall  rst = 1, amp = 0
* The top plates hold vcm +- r/2 (+ c, a common-mode part) from 80 ns until the next c10 rise.
* Slot load: mgs_efcaps itself, slot 0 written through its own write switches (chg0 as a PWL source:
* closed from c10 rise to c15 rise), slots 1 and 2 open, no share switch closed, clr low; its logic
* has a supply of its own (Vdde), so power_uw stays the amplifier's. Before each c10 rise slot 0's
* six Cef nodes are reloaded to the old value vcm +- old (differential 2*old) through a bench
* switch (10 mS), as the previous frames would have left them. (Review F-5: until then the deck
* typed 3*Cef = 198 Cu a side behind an ideal 1 kohm; every figure keeps its definition.)
* Figures come from the last frame (frames 1 and 2 bring the bias lines to their periodic state).
*
* a0_db, a_swing_db: open-loop differential gain of the core, A = (outp - outn)/(xp - xn), from
*   .op and .ac (1 kHz) in the amplifying state (rst = 0, amp = 1, slot connected). The floating
*   nodes get DC paths through noiseless 100 Mohm resistors (not 1 Tohm: the junction
*   leakage of the switches on xp, ~10 pA at 85 C, would move it by volts): xp, xn to vr -/+ d/2,
*   cmc to vbn + (output CM - vcm)/2 (what the CMFB caps do). d is searched so that the output is
*   0 (a0_db) or +-0.24 V a side (a_swing_db, the smaller of the two polarities).
* g_dm: closed-loop gain at a 2.7 mV differential residue, (vod(+r) - vod(-r))/2r at 30 ns after
*   the top reset (chg opens 1.25 ns later), slot old value 0.
* g_swing_pct: 100 (G at 55 mV / G at 2.7 mV - 1), both taken as above.
* g_cm: |output CM change / top-plate CM change| at the reset, from c = +-20 mV; gcm_ratio = g_cm/g_dm.
* settle_err_pct: residue +55 mV (output +0.28 V a side) with the slot holding the opposite old value
*   (outp side vcm - 0.3 V, outn side vcm + 0.3 V):
*   100 |vod(30 ns) - vod(200 ns)| / |vod(200 ns) - (-0.6 V)|, the final value from a second run in
*   which chg and amp stay on for 200 ns.
* ocm_mv: output CM - vcm at 30 ns after the top reset, the largest of the runs above (signed).
* overshoot_pct: the closed-loop step response's overshoot in place, from the 55 mV residue runs
*   (slot old value 0): 100 (peak of vod from the top reset to 30 ns after it - vod(30 ns)) /
*   |vod(30 ns)|, the peak taken in the direction of the step and never short of vod(30 ns) (a
*   response that rises monotonically reads 0); the larger of the two polarities.
* power_uw: average vdd power over the last 100 ns frame (r = 2.7 mV), static bias included.

.param r=2.7m c=0 old=0 ranch=1e14 dofs=0
* last frame: chg opens at tc1 (c15 rise), rst/amp at tc2 (c15 fall); the settling reference run
* moves them 200 ns after the top reset. Times are written out (no arithmetic) so that the source
* breakpoints fall on the time-step grid.
.param tc1=257.5n tc1e=257.6n tc2=260.625n tc2e=260.725n

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
* amp and rst: dc values for .op/.ac (amplifying state); pwl for the transient
Vamp amp 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd} 60.625n {vdd} 60.725n 0
+ 120n 0 120.1n {vdd} 160.625n {vdd} 160.725n 0
+ 220n 0 220.1n {vdd} {tc2} {vdd} {tc2e} 0)
Vrst rst 0 dc 0 pwl(0 {vdd} 23.125n {vdd} 23.225n 0 60.625n 0 60.725n {vdd}
+ 123.125n {vdd} 123.225n 0 160.625n 0 160.725n {vdd}
+ 223.125n {vdd} 223.225n 0 {tc2} 0 {tc2e} {vdd})
* top plates: residue r (differential) and c (common), reset to vcm at each c10 rise
Vtp topp 0 dc {vcm} ac 0.5 pwl(0 {vcm+c+r/2} 26.25n {vcm+c+r/2} 26.45n {vcm} 80n {vcm} 80.2n {vcm+c+r/2}
+ 126.25n {vcm+c+r/2} 126.45n {vcm} 180n {vcm} 180.2n {vcm+c+r/2} 226.25n {vcm+c+r/2} 226.45n {vcm})
Vtn topn 0 dc {vcm} ac -0.5 pwl(0 {vcm+c-r/2} 26.25n {vcm+c-r/2} 26.45n {vcm} 80n {vcm} 80.2n {vcm+c-r/2}
+ 126.25n {vcm+c-r/2} 126.45n {vcm} 180n {vcm} 180.2n {vcm+c-r/2} 226.25n {vcm+c-r/2} 226.45n {vcm})
* trim code 8 (mid): tc0..tc7 = 1
Vhi hi 0 {vdd}
xr vdd 0 vcm topp topn outp outn rst amp hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 mgs_resamp

* slot load: mgs_efcaps, slot 0 written (chg0: closed from c10 rise to c15 rise; closed at DC)
Vdde vdde 0 {vdd}
Vchg chg 0 dc {vdd} pwl(0 0 26.25n 0 26.35n {vdd} 57.5n {vdd} 57.6n 0 126.25n 0 126.35n {vdd}
+ 157.5n {vdd} 157.6n 0 226.25n 0 226.35n {vdd} {tc1} {vdd} {tc1e} 0)
xef vdde 0 vcm outp outn topp topn 0 chg 0 0 0 0 0 0 0 0 0 0 0 mgs_efcaps
* slot 0 reload to the old value (closed from 70 ns of one frame to 25.75 ns of the next; open at
* DC): a bench switch on each of its six Cef nodes
Vpre pre 0 dc 0 pwl(0 1 25.75n 1 25.85n 0 70n 0 70.1n 1 125.75n 1 125.85n 0 170n 0 170.1n 1
+ 225.75n 1 225.85n 0)
Vop op 0 {vcm+old}
Von on 0 {vcm-old}
Bq1 xef.xs0.xup1.q op i={(v(xef.xs0.xup1.q) - v(op))*(10m*v(pre) + 1e-12)}
Bq2 xef.xs0.xup2.q op i={(v(xef.xs0.xup2.q) - v(op))*(10m*v(pre) + 1e-12)}
Bq3 xef.xs0.xup3.q op i={(v(xef.xs0.xup3.q) - v(op))*(10m*v(pre) + 1e-12)}
Bq4 xef.xs0.xun1.q on i={(v(xef.xs0.xun1.q) - v(on))*(10m*v(pre) + 1e-12)}
Bq5 xef.xs0.xun2.q on i={(v(xef.xs0.xun2.q) - v(on))*(10m*v(pre) + 1e-12)}
Bq6 xef.xs0.xun3.q on i={(v(xef.xs0.xun3.q) - v(on))*(10m*v(pre) + 1e-12)}

* DC paths for .op/.ac only (ranch = 1e14 in the transient runs)
Exp xpe 0 xr.vr 0 1
Vdp xpa xpe dc {dofs/2}
Exn xne 0 xr.vr 0 1
Vdn xna xne dc {-dofs/2}
Rxp xr.xp xpa {ranch} noisy=0
Rxn xr.xn xna {ranch} noisy=0
Bcm cma 0 v={v(xr.vbn) + 0.5*((v(outp)+v(outn))/2 - v(vcm))}
Rcm xr.cmc cma {ranch} noisy=0
* the open slots' Cef nodes (slots 1 and 2, three units a side) to vcm
Rq1p1 xef.xs1.xup1.q vcm {ranch} noisy=0
Rq1p2 xef.xs1.xup2.q vcm {ranch} noisy=0
Rq1p3 xef.xs1.xup3.q vcm {ranch} noisy=0
Rq1n1 xef.xs1.xun1.q vcm {ranch} noisy=0
Rq1n2 xef.xs1.xun2.q vcm {ranch} noisy=0
Rq1n3 xef.xs1.xun3.q vcm {ranch} noisy=0
Rq2p1 xef.xs2.xup1.q vcm {ranch} noisy=0
Rq2p2 xef.xs2.xup2.q vcm {ranch} noisy=0
Rq2p3 xef.xs2.xup3.q vcm {ranch} noisy=0
Rq2n1 xef.xs2.xun1.q vcm {ranch} noisy=0
Rq2n2 xef.xs2.xun2.q vcm {ranch} noisy=0
Rq2n3 xef.xs2.xun3.q vcm {ranch} noisy=0

.control
set num_threads=1
* Control vectors live in the plot of the analysis that made them, so every result is kept in a
* shell variable (set) before the next analysis.
* ---- open-loop gain: .op/.ac in the amplifying state ----
* gmin is lowered (and set again after every reset): its 1e-12 S across each switch junction on
* xp would otherwise pull the 10 Gohm-held node by tens of mV
alterparam ranch=1e8
reset
option gmin=1e-15
op
ac lin 1 1k 1k
let a0 = mag((v(outp) - v(outn))/(v(xr.xp) - v(xr.xn)))
set a0v = "$&a0"
* a_swing: Newton on the offset d that puts the output at +0.48 V and -0.48 V differential
set aswv = 1e9
foreach tgt 0.48 -0.48
  set ddv = 0
  repeat 6
    alterparam dofs = $ddv
    reset
    option gmin=1e-15
    op
    let ddn = $ddv + (v(outp) - v(outn) - $tgt)/$a0v
    set ddv = "$&ddn"
  end
  ac lin 1 1k 1k
  let asws = mag((v(outp) - v(outn))/(v(xr.xp) - v(xr.xn)))
  let aswm = $aswv
  if asws < aswm
    set aswv = "$&asws"
  end
end
alterparam dofs = 0
alterparam ranch = 1e14
reset
option gmin=1e-12

* ---- transient runs ----
* The residue r, the common part c and the slot's old value are changed per run; a step grid can
* meet a source breakpoint badly ("timestep too small"), and then the run is repeated on another.
* Step ceiling 100 ps (67 ps on the repeat): at ss_hot on the extracted amplifier every figure
* agreed with the 25 ps (17 ps) ceiling of the first cut to 0.05% of its value or 0.03 mV, in a
* third of the time (docs/notes.md, wall times).
* run dmp
alterparam r = 2.7m
reset
tran 100p 300n
let tend = time[length(time) - 1]
if tend < 297n
  reset
  tran 67p 300n
  let tend = time[length(time) - 1]
  if tend < 297n
    echo "resamp: FAULT a transient stopped at $&tend s"
    set bad = 1
  end
end
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran mv find vod at=256.25n > /dev/null
meas tran mc find ocm at=256.25n > /dev/null
set vdmp = "$&mv"
set cdmp = "$&mc"
meas tran midd avg i(vdd) from=200n to=300n > /dev/null
let pw = -1e6*midd*v(vdd)[0]
set vpw = "$&pw"
* run dmn
alterparam r = -2.7m
reset
tran 100p 300n
let tend = time[length(time) - 1]
if tend < 297n
  reset
  tran 67p 300n
  let tend = time[length(time) - 1]
  if tend < 297n
    echo "resamp: FAULT a transient stopped at $&tend s"
    set bad = 1
  end
end
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran mv find vod at=256.25n > /dev/null
meas tran mc find ocm at=256.25n > /dev/null
set vdmn = "$&mv"
set cdmn = "$&mc"
* run swp
alterparam r = 55m
reset
tran 100p 300n
let tend = time[length(time) - 1]
if tend < 297n
  reset
  tran 67p 300n
  let tend = time[length(time) - 1]
  if tend < 297n
    echo "resamp: FAULT a transient stopped at $&tend s"
    set bad = 1
  end
end
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran mv find vod at=256.25n > /dev/null
meas tran mc find ocm at=256.25n > /dev/null
set vswp = "$&mv"
set cswp = "$&mc"
* overshoot: the peak of vod in the step's direction from the top reset to 30 ns after it
meas tran pkswp max vod from=226.45n to=256.25n > /dev/null
let pkv = pkswp
if pkv < $vswp
  let pkv = $vswp
end
let ovp = 100*(pkv - $vswp)/abs($vswp)
set ovswp = "$&ovp"
* run swn
alterparam r = -55m
reset
tran 100p 300n
let tend = time[length(time) - 1]
if tend < 297n
  reset
  tran 67p 300n
  let tend = time[length(time) - 1]
  if tend < 297n
    echo "resamp: FAULT a transient stopped at $&tend s"
    set bad = 1
  end
end
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran mv find vod at=256.25n > /dev/null
meas tran mc find ocm at=256.25n > /dev/null
set vswn = "$&mv"
set cswn = "$&mc"
meas tran pkswn min vod from=226.45n to=256.25n > /dev/null
let pkv = pkswn
if pkv > $vswn
  let pkv = $vswn
end
let ovn = 100*($vswn - pkv)/abs($vswn)
set ovswn = "$&ovn"
* run cmp
alterparam r = 0
alterparam c = 20m
reset
tran 100p 300n
let tend = time[length(time) - 1]
if tend < 297n
  reset
  tran 67p 300n
  let tend = time[length(time) - 1]
  if tend < 297n
    echo "resamp: FAULT a transient stopped at $&tend s"
    set bad = 1
  end
end
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran mv find vod at=256.25n > /dev/null
meas tran mc find ocm at=256.25n > /dev/null
set vcmp = "$&mv"
set ccmp = "$&mc"
* run cmn
alterparam c = -20m
reset
tran 100p 300n
let tend = time[length(time) - 1]
if tend < 297n
  reset
  tran 67p 300n
  let tend = time[length(time) - 1]
  if tend < 297n
    echo "resamp: FAULT a transient stopped at $&tend s"
    set bad = 1
  end
end
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran mv find vod at=256.25n > /dev/null
meas tran mc find ocm at=256.25n > /dev/null
set vcmn = "$&mv"
set ccmn = "$&mc"
* run set
alterparam c = 0
alterparam r = 55m
alterparam old = -0.3
reset
tran 100p 300n
let tend = time[length(time) - 1]
if tend < 297n
  reset
  tran 67p 300n
  let tend = time[length(time) - 1]
  if tend < 297n
    echo "resamp: FAULT a transient stopped at $&tend s"
    set bad = 1
  end
end
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran mv find vod at=256.25n > /dev/null
meas tran mc find ocm at=256.25n > /dev/null
set vset = "$&mv"
set cset = "$&mc"
* run fin
alterparam tc1 = 426.25n
alterparam tc1e = 426.35n
alterparam tc2 = 429.375n
alterparam tc2e = 429.475n
reset
tran 100p 440n
let tend = time[length(time) - 1]
if tend < 435.6n
  reset
  tran 67p 440n
  let tend = time[length(time) - 1]
  if tend < 435.6n
    echo "resamp: FAULT the reference transient stopped at $&tend s"
    set bad = 1
  end
end
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran mv find vod at=421.25n > /dev/null
meas tran mc find ocm at=421.25n > /dev/null
set vfin = "$&mv"
set cfin = "$&mc"

* ---- figures ----
let gdm = ($vdmp - $vdmn)/5.4e-3
let g55 = ($vswp - $vswn)/0.11
let gsw = 100*(g55/gdm - 1)
let gcm = abs($ccmp - $ccmn)/0.04
let gcr = gcm/gdm
let ser = 100*abs($vset - $vfin)/abs($vfin + 0.6)
let ocmw = 0
foreach o $cdmp $cdmn $cswp $cswn $ccmp $ccmn $cset
  if abs($o) > abs(ocmw)
    let ocmw = $o
  end
end
let ocmmv = 1000*ocmw
let a0db = 20*log10($a0v)
let aswdb = 20*log10($aswv)
let pw = $vpw
let ovs = $ovswp
if $ovswn > ovs
  let ovs = $ovswn
end
if $?bad
  echo "resamp: no figures (a transient did not reach its end)"
  quit 1
end
echo "a0_db = $&a0db"
echo "a_swing_db = $&aswdb"
echo "g_dm = $&gdm"
echo "g_swing_pct = $&gsw"
echo "g_cm = $&gcm"
echo "gcm_ratio = $&gcr"
echo "settle_err_pct = $&ser"
echo "ocm_mv = $&ocmmv"
echo "power_uw = $&pw"
echo "overshoot_pct = $&ovs"
.endc
.end
