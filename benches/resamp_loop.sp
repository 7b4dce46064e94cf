resamp_loop: loop gain and phase margin of the residue amplifier's differential and CMFB loops
* Review F-3. The amplifier in its amplifying state (amp = 1, rst = 0, mid trim code 8) with its
* real loads: one instance of spice/mgs_core.spice (its own wiring), every control held by a DC
* source as the controller holds it from c10 rise to c15 rise (architecture section 3):
*   smp = 1, rst_top = 1: mgs_cdac tracking vin = vcm through the boosted switches, its top plates
*     held at vcm by the top-reset switch: what Cin's far side sees while the amplifier amplifies;
*   cmp_clk = 0: mgs_comp in reset on the top plates, 10 fF on each output (as bench comp);
*   chg0 = 1, clr = 0: slot 0 of mgs_efcaps written, the other slots open, no share switch closed;
*   Cin, Cf, the trim units and the CMFB caps in mgs_resamp.
* Loop breaking (Middlebrook's double injection, exact for the break point and loading kept):
*   differential loop: at the output end of each feedback capacitor Cf (outp -> xp, outn -> xn);
*   CMFB loop: at the output end of each CMFB capacitor Cc (outp -> cmc, outn -> cmc).
* A voltage source v_z in series with a capacitor branch Y at its output end is the same circuit
* as the branch untouched plus a current Y*v_z drawn from the output node and pushed into the
* branch's far node; the deck draws that current through a copy of the branch (a capacitor of the
* value that the netlist's own Cf or Cc takes at this corner, read from the simulator) across v_z.
* So nothing in the block is cut or copied by hand, and every load stays on:
*   voltage injection (v_z, +-1/2 on the two sides for DM, +1 on both for CM):
*     Tv = -v_O / (v_O + v_z)    v_O = the output (DM: outp - outn; CM: (outp + outn)/2)
*   current injection (i_z into the outputs, +-1/2 DM, +1 each CM):
*     i_A = Y (v_O - v_far), the current into the branch; i_O = i_z - i_A, into the amplifier
*     Ti = i_O / i_A
*   T = (Tv Ti - 1) / (Tv + Ti + 2)
* (checked on a two-pole toy against a cut branch with a real series source and against the
* return ratio of its controlled source: the same to the last digit).
* The floating nodes (amplifier inputs, CMFB node, the open slots' Cef nodes, the boost caps' top
* plates of mgs_bootsw) get their DC levels through 100 Mohm noiseless paths in series with 1 GH
* inductors, so that the paths hold the operating point and are open in the AC analysis: xp, xn to
* vr; cmc to vbn plus half the output common mode's distance from vcm (what the CMFB caps do); the
* open slots to vcm; the boost nodes to vcm + vdd (a full boost). gmin 1e-15.
* The nominal draw only: the paths hold xp and xn at one level, which leaves a sample's core
* offset (about 3 mV rms, against an A0 of about 1250) uncorrected at the operating point, so it
* is not the amplifier's (8 samples at tt read a loop gain of 4.6 to 33.5 dB); the rows take no
* samples.
* Prints: pm_dm_deg, ugf_dm_mhz, t0_dm_db (the differential loop gain at 10 kHz), pm_cm_deg,
* ugf_cm_mhz, t0_cm_db, and ocm_op_mv (the output common mode at the operating point, from vcm).
* A loop gain that does not cross 0 dB in 10 kHz .. 20 GHz prints no figure.

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vhi hi 0 {vdd}
* mgs_core: smp, rst_top high, cmp_clk low; b at mid code, s and f low (the drivers are off while
* smp is high); clr low, chg0 high; amp_rst low, amp_en high; trim code 8 (tc0..tc7 high)
xc vdd 0 vrefp vrefn vcm vcm vcm hi hi 0
+ hi 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 hi
+ hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 cmpp cmpn mgs_core
Clp cmpp 0 10f
Cln cmpn 0 10f
.include spice/mgs_core.spice

* ---- DC paths, open in AC ----
.subckt dcpath a b
R1 a m 1e8 noisy=0
L1 m b 1e9
.ends dcpath
Exr xre 0 xc.xamp.vr 0 1
Xpxp xc.xamp.xp xre dcpath
Xpxn xc.xamp.xn xre dcpath
Bcm cma 0 v={v(xc.xamp.vbn) + 0.5*((v(xc.ampp)+v(xc.ampn))/2 - v(vcm))}
Xpcm xc.xamp.cmc cma dcpath
Xq1p1 xc.xef.xs1.xup1.q vcm dcpath
Xq1p2 xc.xef.xs1.xup2.q vcm dcpath
Xq1p3 xc.xef.xs1.xup3.q vcm dcpath
Xq1n1 xc.xef.xs1.xun1.q vcm dcpath
Xq1n2 xc.xef.xs1.xun2.q vcm dcpath
Xq1n3 xc.xef.xs1.xun3.q vcm dcpath
Xq2p1 xc.xef.xs2.xup1.q vcm dcpath
Xq2p2 xc.xef.xs2.xup2.q vcm dcpath
Xq2p3 xc.xef.xs2.xup3.q vcm dcpath
Xq2n1 xc.xef.xs2.xun1.q vcm dcpath
Xq2n2 xc.xef.xs2.xun2.q vcm dcpath
Xq2n3 xc.xef.xs2.xun3.q vcm dcpath
Vbst bst 0 {vcm+vdd}
Xbtp xc.xbp.nt bst dcpath
Xbtn xc.xbn.nt bst dcpath

* ---- injections (AC magnitudes set one at a time in .control) ----
* differential: v_z through copies of Cf, i_z into the outputs
Vzd zd 0 dc 0 ac 0
Ezdp zdp 0 zd 0 0.5
Ezdn zdn 0 zd 0 -0.5
Cydp zdp ydp 1f
Vydp ydp 0 0
Cydn zdn ydn 1f
Vydn ydn 0 0
Fydp xc.ampp xc.xamp.xp Vydp 1
Fydn xc.ampn xc.xamp.xn Vydn 1
Iidp 0 xc.ampp dc 0 ac 0
Iidn xc.ampn 0 dc 0 ac 0
* common mode: v_z through copies of Cc, i_z into both outputs
Vzc zc 0 dc 0 ac 0
Cycp zc ycp 1f
Vycp ycp 0 0
Cycn zc ycn 1f
Vycn ycn 0 0
Fycp xc.ampp xc.xamp.cmc Vycp 1
Fycn xc.ampn xc.xamp.cmc Vycn 1
Iicp 0 xc.ampp dc 0 ac 0
Iicn 0 xc.ampn dc 0 ac 0

.control
set num_threads=1
option gmin=1e-15
op
* the netlist's own Cf and Cc at this corner (the kit's MIM subcircuit is one capacitor; ngspice
* reports its capacitance with the instance's m in it)
let cfv = @c.xc.xamp.xcfp.c1[capacitance]
let ccv = @c.xc.xamp.xccp.c1[capacitance]
let ocmop = 1000*((v(xc.ampp) + v(xc.ampn))/2 - v(vcm))
set cfs = "$&cfv"
set ccs = "$&ccv"
set ocms = "$&ocmop"
echo "resamp_loop: Cf = $cfs F, Cc = $ccs F, output CM at the operating point $ocms mV from vcm"
alter cydp = $cfs
alter cydn = $cfs
alter cycp = $ccs
alter cycn = $ccs
* ---- differential loop ----
alter @vzd[acmag] = 1
ac dec 20 10k 20G
let tv = -(v(xc.ampp) - v(xc.ampn))/(v(xc.ampp) - v(xc.ampn) + v(zd))
alter @vzd[acmag] = 0
alter @iidp[acmag] = 0.5
alter @iidn[acmag] = 0.5
ac dec 20 10k 20G
let ia = j(2*pi*real(frequency)*$cfs)*((v(xc.ampp) - v(xc.ampn)) - (v(xc.xamp.xp) - v(xc.xamp.xn)))
let ti = (1 - ia)/ia
let td = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm = mag(td)
let tdp = 180/pi*cph(td)
let ugfd = -1
let phd = -1e3
meas ac ugfd when tdm=1 fall=1 > /dev/null
meas ac phd find tdp at=ugfd > /dev/null
meas ac t0d find tdm at=10k > /dev/null
set ugfds = "$&ugfd"
set phds = "$&phd"
set t0ds = "$&t0d"
alter @iidp[acmag] = 0
alter @iidn[acmag] = 0
* ---- CMFB loop ----
alter @vzc[acmag] = 1
ac dec 20 10k 20G
let tv = -((v(xc.ampp) + v(xc.ampn))/2)/((v(xc.ampp) + v(xc.ampn))/2 + v(zc))
alter @vzc[acmag] = 0
alter @iicp[acmag] = 1
alter @iicn[acmag] = 1
ac dec 20 10k 20G
let ia = j(2*pi*real(frequency)*$ccs)*(v(xc.ampp) + v(xc.ampn) - 2*v(xc.xamp.cmc))
let ti = (2 - ia)/ia
let tc = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tcm = mag(tc)
let tcp = 180/pi*cph(tc)
let ugfc = -1
let phc = -1e3
meas ac ugfc when tcm=1 fall=1 > /dev/null
meas ac phc find tcp at=ugfc > /dev/null
meas ac t0c find tcm at=10k > /dev/null
set ugfcs = "$&ugfc"
set phcs = "$&phc"
set t0cs = "$&t0c"
* ---- figures ----
let ok = 1
if $ugfds <= 0 or $phds < -900
  echo "resamp_loop: FAULT the differential loop gain does not cross 0 dB"
  let ok = 0
end
if $ugfcs <= 0 or $phcs < -900
  echo "resamp_loop: FAULT the CMFB loop gain does not cross 0 dB"
  let ok = 0
end
if ok > 0
  let pmd = 180 + $phds
  let pmc = 180 + $phcs
  let ufd = $ugfds/1e6
  let ufc = $ugfcs/1e6
  let t0ddb = 20*log10($t0ds)
  let t0cdb = 20*log10($t0cs)
  echo "pm_dm_deg = $&pmd"
  echo "ugf_dm_mhz = $&ufd"
  echo "t0_dm_db = $&t0ddb"
  echo "pm_cm_deg = $&pmc"
  echo "ugf_cm_mhz = $&ufc"
  echo "t0_cm_db = $&t0cdb"
  echo "ocm_op_mv = $ocms"
end
.endc
.end
