resamp_startup: start-up of the residue amplifier's static bias from supply ramps and from zero
* Review F-3 (and F-8). mgs_resamp writing slot 0 of mgs_efcaps, its top plates on vcm; the
* bench's references (vcm) and every control line follow the supply (logic high = v(vdd)).
* Two states of the controller:
*   reset:   rst = 1, amp = 0 (what the controller holds in reset and between frames);
*   cycling: the frame of bench resamp from t = 0 (amp high from c9 rise to c15 fall, rst low
*            from c9 fall to c15 fall, chg0 from c10 rise to c15 rise), zero residue.
* Three supply cases for each:
*   fast:  vdd from 0 to its value in 10 ns;
*   slow:  vdd from 0 in 100 us (reset state) or in 1 us (cycling: 100 us of frames would take
*          over an hour; the 1 us ramp and 3 us after it ran in 57 s at tt with the first cut's
*          decoupling, the longest ramp that simulates in under a minute);
*   zero:  vdd up from the start, the ten bias lines of the block (vbn, vbp, vr, vcn, vcp, pa,
*          su, cmc, vs0, rb) held at 0 V for the operating point (.ic) and released at t = 0
*          (not uic: with uic the supply would step into a circuit whose every node is at 0,
*          which is the fast case again).
* The reference current is the beta multiplier's current IU (the unit current that every line is
* built from), read as the voltage on its resistor Rb (node rb): IU = v(rb)/Rb with Rb linear, so
* v(rb) over its final value is IU over its final value (a net keeps its name once the block is
* drawn; a device's current would need the schematic's device names). Settling: the time after
* which it stays within 2% of its final value; in the reset state read at every time point, in
* the cycling state as its average over each 100 ns frame (the amp edges kick the lines within a
* frame). The cycling state's times are therefore whole frames (100 ns steps). Final value: the
* average over the last 100 ns (reset) or the last frame (cycling); it must agree within 0.5%
* with the average 1 us earlier, and all six cases must end within 2% of one another and above
* 10 mV on Rb (about 0.1 uA), or the deck prints no figure (a start-up that hangs or has not
* finished).
* Times: t_fast_ns and t_zero_ns from t = 0 (the start of the ramp, the release of the lines),
* t_slow_us from the end of the ramp (negative when the current is already inside before the ramp
* ends); *_cyc_* the same in the cycling state. startup_ns = the largest of the six, in ns.
* lines_ns: in the three reset-state runs, the time after which every bias line of the core (vbn,
* vbp, vr, vcn, vcp) stays within 2% of its final value (from the start, or from the end of the
* slow ramp), the largest of the three: the amplifier's running state (review F-8), which the
* reference current alone does not show (the lines' decoupling charges from fractions of IU).
* Prints also vrb_mv, the final voltage on Rb (IU times Rb).

.param tr=10n zf=0 cyc=0 per=100n
Vdd vdd 0 pwl(0 {zf*vdd} {tr} {vdd})
Bvcm vcm 0 v={vcm/vdd}*v(vdd)
* frame patterns, 0/1 (as bench resamp: amp 20.0-60.625 ns, rst low 23.125-60.625, chg0 26.25-57.5)
* (per = 1 s in the reset state: no edges, so the static runs take long steps)
Vampf ampf 0 pulse(0 1 20n 0.1n 0.1n 40.525n {per})
Vrstf rstf 0 pulse(1 0 23.125n 0.1n 0.1n 37.4n {per})
Vchgf chgf 0 pulse(0 1 26.25n 0.1n 0.1n 31.15n {per})
Bamp amp 0 v={cyc}*v(ampf)*v(vdd)
Brst rst 0 v=({cyc}*v(rstf) + 1 - {cyc})*v(vdd)
Bchg chg 0 v={cyc}*v(chgf)*v(vdd)
Bhi hi 0 v=v(vdd)
xr vdd 0 vcm vcm vcm outp outn rst amp hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 mgs_resamp
xef vdd 0 vcm outp outn vcm vcm 0 chg 0 0 0 0 0 0 0 0 0 0 0 mgs_efcaps
.ic v(xr.vbn)=0 v(xr.vbp)=0 v(xr.vr)=0 v(xr.vcn)=0 v(xr.vcp)=0 v(xr.pa)=0 v(xr.su)=0
+ v(xr.cmc)=0 v(xr.vs0)=0 v(xr.rb)=0

.control
set num_threads=1
set ok = 1
* ---- six runs: state (reset, cycling) x supply case (fast, slow, zero) ----
* results: tsN (settling time from the case's start, s) and the final current, in shell variables
foreach run 1 2 3 4 5 6
  alterparam zf = 0
  alterparam tr = 10n
  alterparam cyc = 0
  alterparam per = 1
  set t0 = 0
  set tend = 10u
  if $run eq 2
    alterparam tr = 100u
    set t0 = 100u
    set tend = 110u
  end
  if $run eq 3
    alterparam zf = 1
  end
  if $run > 3
    alterparam cyc = 1
    alterparam per = 100n
    set tend = 3u
  end
  if $run eq 5
    alterparam tr = 1u
    set t0 = 1u
    set tend = 4u
  end
  if $run eq 6
    alterparam zf = 1
  end
  reset
  save v(xr.rb) v(xr.vbn) v(xr.vbp) v(xr.vr) v(xr.vcn) v(xr.vcp)
  if $run < 4
    tran 1n $tend 0 20n
  else
    tran 0.1n $tend 0 0.5n
  end
  let iref = v(xr.rb)
  let tl = time[length(time) - 1]
  let tlim = $tend
  if tl < tlim*0.999
    echo "resamp_startup: FAULT run $run stopped at $&tl s"
    set ok = 0
  end
  * frame averages (100 ns windows); the reset state also uses every time point
  let nfr = floor(tlim/100n + 0.5)
  let fav = vector(nfr)
  let k = 0
  while k < nfr
    let ta = k*100n
    let tb = ta + 100n
    let fa = -1
    meas tran fa avg iref from=$&ta to=$&tb > /dev/null
    let fav[k] = fa
    let k = k + 1
  end
  let ia = fav[nfr - 1]
  let ib = fav[nfr - 11]
  if ia < 10m or abs(ib/ia - 1) > 5e-3
    echo "resamp_startup: FAULT run $run: the reference current has not settled (v(rb): last 100 ns $&ia V, 1 us earlier $&ib V)"
    set ok = 0
  end
  let tsr = -1
  if $run < 4
    * the last time the current crosses the 2% band
    let err = abs(iref/ia - 1)
    let tx = -1
    meas tran tx when err=0.02 cross=last > /dev/null
    if tx < 0
      echo "resamp_startup: FAULT run $run: no settling time"
      set ok = 0
    end
    let tsr = tx - $t0
    * the bias lines of the core (vbn, vbp, vr, vcn, vcp): the last time any leaves 2% of its
    * final value (the average over the last 100 ns, which must agree within 0.5% with 1 us earlier)
    let tln = 0
    foreach ln vbn vbp vr vcn vcp
      let vl = v(xr.$ln)
      let la = -1
      let lb = -1
      let ta = tlim - 100n
      meas tran la avg vl from=$&ta to=$&tlim > /dev/null
      let ta = tlim - 1.1u
      let tc = tlim - 1u
      meas tran lb avg vl from=$&ta to=$&tc > /dev/null
      if la <= 0 or abs(lb/la - 1) > 5e-3
        echo "resamp_startup: FAULT run $run: line $ln has not settled (last 100 ns $&la V, 1 us earlier $&lb V)"
        set ok = 0
      end
      let lerr = abs(vl/la - 1)
      let lx = -1
      meas tran lx when lerr=0.02 cross=last > /dev/null
      if lx < 0
        echo "resamp_startup: FAULT run $run: line $ln has no settling time"
        set ok = 0
      end
      if lx > tln
        let tln = lx
      end
    end
    let tlr = tln - $t0
    set tl$run = "$&tlr"
    echo "resamp_startup: run $run: the lines settle at $&tlr s from its start"
  else
    * the end of the last frame whose average lies outside 2%
    let klast = -1
    let k = 0
    while k < nfr
      if abs(fav[k]/ia - 1) > 0.02
        let klast = k
      end
      let k = k + 1
    end
    let tsr = (klast + 1)*100n - $t0
  end
  set ts$run = "$&tsr"
  set if$run = "$&ia"
  echo "resamp_startup: run $run settles at $&tsr s from its start, final v(rb) $&ia V"
  destroy all
end
* ---- figures ----
let ifv = vector(6)
let ifv[0] = $if1
let ifv[1] = $if2
let ifv[2] = $if3
let ifv[3] = $if4
let ifv[4] = $if5
let ifv[5] = $if6
if (vecmax(ifv)/vecmin(ifv) - 1) > 0.02
  echo "resamp_startup: FAULT the six runs end at different currents: v(rb) $if1 $if2 $if3 $if4 $if5 $if6 V"
  set ok = 0
end
if $ok > 0
  let tf = $ts1*1e9
  let tsl = $ts2*1e6
  let tz = $ts3*1e9
  let tfc = $ts4*1e9
  let tslc = $ts5*1e9
  let tzc = $ts6*1e9
  let tall = vector(6)
  let tall[0] = tf
  let tall[1] = tsl*1000
  let tall[2] = tz
  let tall[3] = tfc
  let tall[4] = tslc
  let tall[5] = tzc
  let worst = vecmax(tall)
  let tlns = vector(3)
  let tlns[0] = $tl1
  let tlns[1] = $tl2
  let tlns[2] = $tl3
  let lworst = vecmax(tlns)*1e9
  let vrbmv = ifv[0]*1e3
  echo "t_fast_ns = $&tf"
  echo "t_slow_us = $&tsl"
  echo "t_zero_ns = $&tz"
  echo "t_fast_cyc_ns = $&tfc"
  echo "t_slow_cyc_ns = $&tslc"
  echo "t_zero_cyc_ns = $&tzc"
  echo "startup_ns = $&worst"
  echo "lines_ns = $&lworst"
  echo "vrb_mv = $&vrbmv"
end
.endc
.end
