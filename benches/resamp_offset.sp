resamp_offset: residue amplifier offsets, the core's, in place at the top plates, and in the slot
* Review F-1 (a mismatch row: signoff draws the sample; nominal, every figure is near zero).
* mgs_resamp at mid trim (code 8) writing slot 0 of mgs_efcaps (as bench resamp: slots 1, 2
* open, the top plates driven by ideal sources through the frame of bench resamp).
*   vos_core_mv: the core's offset at its inputs, (xp - xn) that puts (outp - outn) at 0, from .op
*     in the amplifying state (amp = 1, rst = 0; xp, xn held at vr +- d/2 through 100 Mohm
*     noiseless paths, cmc as bench resamp), found by bisection on d over +-25 mV and two Newton
*     steps (|outp - outn| < 1 mV at the end, or no figure). It holds the input pair, the
*     cascodes and the loads.
*   vos_in_mv: the in-place offset referred to the top plates, (vod(+r) + vod(-r))/2 / G with
*     G = (vod(+r) - vod(-r))/(2 r), r = 2.7 mV, vod = outp - outn 30 ns after the top reset (the
*     last of three frames, as bench resamp): the core's offset times 1/beta, the input and
*     output resets' charge injection, divided by the gain.
*   vos_slot_mv: the differential voltage written into slot 0 at zero residue,
*     (vs(+r) + vs(-r))/2, vs read on the slot's Cef nodes 2 ns after chg0 opens: all of the
*     above times G, plus the write switches' charge.
*   pelgrom_pair_mv: the Pelgrom estimate of the input pair alone, sigma(Vos) =
*     A_VT / sqrt(W L m) * sqrt(2), A_VT = the kit's sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt (the
*     delvto mismatch term of models_fet.spice, the only mismatch term of the lvt nfet, read from
*     the kit by the operating point), W, L and m of one side of the pair as spice/mgs_resamp.spice
*     draws it (xmip: 80 units of 0.8 x 0.18 um, written here as pair_w, pair_l, pair_m, since a
*     drawn block's devices lose their names); the cascodes, loads and switches are not in it.
* Sign: vod = -A (xp - xn), so a positive vos_core_mv is an input (xp - xn) that the core needs
* to balance. Every figure is printed with or without mismatch.

.param r=2.7m ranch=1e14 dofs=0 tc1=257.5n tc1e=257.6n tc2=260.625n tc2e=260.725n
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
* amp and rst: dc values for .op (amplifying state); pwl for the transient (bench resamp's frame)
Vamp amp 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd} 60.625n {vdd} 60.725n 0
+ 120n 0 120.1n {vdd} 160.625n {vdd} 160.725n 0
+ 220n 0 220.1n {vdd} {tc2} {vdd} {tc2e} 0)
Vrst rst 0 dc 0 pwl(0 {vdd} 23.125n {vdd} 23.225n 0 60.625n 0 60.725n {vdd}
+ 123.125n {vdd} 123.225n 0 160.625n 0 160.725n {vdd}
+ 223.125n {vdd} 223.225n 0 {tc2} 0 {tc2e} {vdd})
* top plates: residue r, reset to vcm at each c10 rise
Vtp topp 0 dc {vcm} ac 0.5 pwl(0 {vcm+r/2} 26.25n {vcm+r/2} 26.45n {vcm} 80n {vcm} 80.2n {vcm+r/2}
+ 126.25n {vcm+r/2} 126.45n {vcm} 180n {vcm} 180.2n {vcm+r/2} 226.25n {vcm+r/2} 226.45n {vcm})
Vtn topn 0 dc {vcm} ac -0.5 pwl(0 {vcm-r/2} 26.25n {vcm-r/2} 26.45n {vcm} 80n {vcm} 80.2n {vcm-r/2}
+ 126.25n {vcm-r/2} 126.45n {vcm} 180n {vcm} 180.2n {vcm-r/2} 226.25n {vcm-r/2} 226.45n {vcm})
Vhi hi 0 {vdd}
xr vdd 0 vcm topp topn outp outn rst amp hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 mgs_resamp
* slot load: mgs_efcaps, slot 0 written from c10 rise to c15 rise (closed at DC)
Vdde vdde 0 {vdd}
Vchg chg 0 dc {vdd} pwl(0 0 26.25n 0 26.35n {vdd} 57.5n {vdd} 57.6n 0 126.25n 0 126.35n {vdd}
+ 157.5n {vdd} 157.6n 0 226.25n 0 226.35n {vdd} {tc1} {vdd} {tc1e} 0)
xef vdde 0 vcm outp outn topp topn 0 chg 0 0 0 0 0 0 0 0 0 0 0 mgs_efcaps
* slot 0 cleared to vcm before each write (bench switch, closed from 70 ns of one frame to 25.75 ns
* of the next; open at DC), so every frame writes into the same empty slot
Vpre pre 0 dc 0 pwl(0 1 25.75n 1 25.85n 0 70n 0 70.1n 1 125.75n 1 125.85n 0 170n 0 170.1n 1
+ 225.75n 1 225.85n 0)
Bq1 xef.xs0.xup1.q vcm i={(v(xef.xs0.xup1.q) - v(vcm))*(10m*v(pre) + 1e-12)}
Bq2 xef.xs0.xup2.q vcm i={(v(xef.xs0.xup2.q) - v(vcm))*(10m*v(pre) + 1e-12)}
Bq3 xef.xs0.xup3.q vcm i={(v(xef.xs0.xup3.q) - v(vcm))*(10m*v(pre) + 1e-12)}
Bq4 xef.xs0.xun1.q vcm i={(v(xef.xs0.xun1.q) - v(vcm))*(10m*v(pre) + 1e-12)}
Bq5 xef.xs0.xun2.q vcm i={(v(xef.xs0.xun2.q) - v(vcm))*(10m*v(pre) + 1e-12)}
Bq6 xef.xs0.xun3.q vcm i={(v(xef.xs0.xun3.q) - v(vcm))*(10m*v(pre) + 1e-12)}

* DC paths for .op only (ranch = 1e14 in the transient runs)
Exp xpe 0 xr.vr 0 1
Vdp xpa xpe dc {dofs/2}
Exn xne 0 xr.vr 0 1
Vdn xna xne dc {-dofs/2}
Rxp xr.xp xpa {ranch} noisy=0
Rxn xr.xn xna {ranch} noisy=0
Bcm cma 0 v={v(xr.vbn) + 0.5*((v(outp)+v(outn))/2 - v(vcm))}
Rcm xr.cmc cma {ranch} noisy=0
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
* the Pelgrom estimate (mV) from the kit's matching constant of the lvt nfet (V um) and the input
* pair's unit and count (spice/mgs_resamp.spice, xmip and xmin)
.param pair_w=0.8 pair_l=0.18 pair_m=80
Vpel pel 0 {1000*sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt/sqrt(pair_w*pair_l*pair_m)*sqrt(2)}

.control
set num_threads=1
set ok = 1
* ---- the core's offset: .op in the amplifying state ----
alterparam ranch = 1e8
set lo = -0.025
set hi = 0.025
alterparam dofs = $lo
reset
option gmin=1e-15
op
let vodx = v(outp) - v(outn)
set vodlo = "$&vodx"
alterparam dofs = $hi
reset
option gmin=1e-15
op
let vodx = v(outp) - v(outn)
set vodhi = "$&vodx"
* vod falls as d rises (vod = -A (xp - xn)): the ends must straddle zero
if $vodlo < 0 or $vodhi > 0
  echo "resamp_offset: FAULT the core's offset is outside +-25 mV (vod $vodlo V at -25 mV, $vodhi V at +25 mV)"
  set ok = 0
end
* the Pelgrom figure, from the operating point's plot
let pel = v(pel)
set pels = "$&pel"
if $ok > 0
  repeat 12
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam dofs = $midv
    reset
    option gmin=1e-15
    op
    let vodx = v(outp) - v(outn)
    if vodx > 0
      set lo = $midv
    else
      set hi = $midv
    end
  end
  * two Newton steps with the small-signal gain at the point found
  let dn = ($lo + $hi)/2
  set dv = "$&dn"
  repeat 2
    alterparam dofs = $dv
    reset
    option gmin=1e-15
    op
    let vodx = v(outp) - v(outn)
    set vodv = "$&vodx"
    ac lin 1 1k 1k
    let a = real((v(outp) - v(outn))/(v(xr.xp) - v(xr.xn)))
    let dn = $dv - $vodv/a
    set dv = "$&dn"
  end
  alterparam dofs = $dv
  reset
  option gmin=1e-15
  op
  let vodx = v(outp) - v(outn)
  if abs(vodx) > 1m
    echo "resamp_offset: FAULT the search for the core's offset ended at vod = $&vodx V"
    set ok = 0
  end
  set vcore = "$dv"
end
* ---- in place: two transients, r = +2.7 mV and -2.7 mV ----
alterparam dofs = 0
alterparam ranch = 1e14
foreach run 1 2
  if $run eq 1
    alterparam r = 2.7m
  else
    alterparam r = -2.7m
  end
  reset
  option gmin=1e-12
  save v(outp) v(outn) v(xef.xs0.xup1.q) v(xef.xs0.xun1.q)
  tran 0.1n 262n 0 0.1n
  let tend = time[length(time) - 1]
  if tend < 261.9n
    echo "resamp_offset: FAULT transient $run stopped at $&tend s"
    set ok = 0
  end
  let vod = v(outp) - v(outn)
  let vsl = v(xef.xs0.xup1.q) - v(xef.xs0.xun1.q)
  let mo = 1e3
  let ms = 1e3
  meas tran mo find vod at=256.25n > /dev/null
  meas tran ms find vsl at=259.6n > /dev/null
  if abs(mo) > 10 or abs(ms) > 10
    echo "resamp_offset: FAULT transient $run: an output was not measured"
    set ok = 0
  end
  set vo$run = "$&mo"
  set vs$run = "$&ms"
  destroy all
end
if $ok > 0
  let g = ($vo1 - $vo2)/5.4e-3
  let gs = ($vs1 - $vs2)/5.4e-3
  let vin = 1000*($vo1 + $vo2)/2/g
  let vslot = 1000*($vs1 + $vs2)/2
  let vcr = 1000*$vcore
  echo "vos_core_mv = $&vcr"
  echo "vos_in_mv = $&vin"
  echo "vos_slot_mv = $&vslot"
  echo "pelgrom_pair_mv = $pels"
  echo "g_offset = $&g"
  echo "g_slot = $&gs"
end
.endc
.end
