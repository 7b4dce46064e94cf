* mgs_resamp: closed-loop dynamic residue amplifier (architecture sections 2-4; review B-1, O-1, B-5, L-5)
*
* (outp - outn) = +G (topp - topn), G = Cin_active/Cf / (1 + 1/(beta A)), Cin_active = F + code
* units, code = number of tcK at 1 (thermometer). F = 95, Cf = 11: G ~ 9.2 at mid trim (A ~ 62 dB).
*
* rst = 1 (conversion): the inputs xp/xn sit at vr, the outputs at vcm (so Cf holds vcm - vr: this is
*          how Cf is shorted here), the CMFB node cmc at vbn (the CMFB caps store vcm - vbn).
* amp = 1 (c9 rise to c15 fall): the core's current flows. Series devices switch it (msn under the
*          tail, mspp/mspn under the loads), so no bias gate is charged or discharged at the edges.
* Sign: topp drives xp through Cin; xp's input device drains (through its cascode) into outp, and Cf
*          goes from outp to xp, so a top-plate step of -r (the top reset) moves outp by +G r.
* Units: the devices that the replica copies are built of units (m=) carrying IU ~ 1.5 uA at tt, set
*          by the reference: tail 0.5/0.5 lvt (2 a side), input 0.8/0.18 lvt, pmos cascode and load
*          1.5/0.5. The replica branch is one of each, at the core's own currents and voltages.
* Capacitors: cap_mim_m3_1 1 x 1 um units (Cu = 2.645 fF) wherever a ratio counts, bottom plate c1
*          on the driven, low-impedance node (top-plate net, output, amp/ampb), top plate c0 on the
*          amplifier side, so the bottom plate's parasitic stays off xp and cmc.
* Operating point at tt (amplifying): ~127 uA a side (255 uA core), static bias 21.2 uA; average
*          power 239 uW on the drawn amplifier's extraction over a 100 ns frame with amp on for
*          40.6 ns (benches/resamp.sp; 218 uW with the first cut's 9.0 uA bias).

.subckt mgs_resamp_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mgs_resamp_inv

* one trim unit a side [L-5]: 1 Cu with its bottom plate on the top plate (the top plate sees the unit
* at every code); the far plate goes to the amplifier input (tc = 1) or to vcm (tc = 0). Minimum lvt
* switches: 2.6 fF settles in 0.2 ns even at 80 kohm (ss_cold), and the junctions on xp stay small.
.subckt mgs_resamp_trim vss vcm topp topn xp xn tc tcb
xctp tp topp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xctn tn topn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xsap tp tc xp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbp tp tcb vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsan tn tc xn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbn tn tcb vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mgs_resamp_trim

.subckt mgs_resamp vdd vss vcm topp topn outp outn rst amp tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9
+ tc10 tc11 tc12 tc13 tc14

* ---- control: local inverters for the complements (static CMOS) ---------------------------------
* rstb drives the pmos halves of the four reset gates (~30 fF)

xirstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xirstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ampb drives the pmos series switches (2 x 60 um, ~0.2 pF) and two kick-compensation caps
xiampp ampb amp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xiampn ampb amp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xiv0 vdd vss tc0 tcb0 mgs_resamp_inv
xiv1 vdd vss tc1 tcb1 mgs_resamp_inv
xiv2 vdd vss tc2 tcb2 mgs_resamp_inv
xiv3 vdd vss tc3 tcb3 mgs_resamp_inv
xiv4 vdd vss tc4 tcb4 mgs_resamp_inv
xiv5 vdd vss tc5 tcb5 mgs_resamp_inv
xiv6 vdd vss tc6 tcb6 mgs_resamp_inv
xiv7 vdd vss tc7 tcb7 mgs_resamp_inv
xiv8 vdd vss tc8 tcb8 mgs_resamp_inv
xiv9 vdd vss tc9 tcb9 mgs_resamp_inv
xiv10 vdd vss tc10 tcb10 mgs_resamp_inv
xiv11 vdd vss tc11 tcb11 mgs_resamp_inv
xiv12 vdd vss tc12 tcb12 mgs_resamp_inv
xiv13 vdd vss tc13 tcb13 mgs_resamp_inv
xiv14 vdd vss tc14 tcb14 mgs_resamp_inv

* ---- capacitor arrays ---------------------------------------------------------------------------
* Cin: F = 95 fixed units a side (plus the trim units below); Cf = 11 units a side. Set from the
* whole-loop k (calib at tt and ff_hot, docs/notes.md, trim window): the active Cin at mid trim,
* Cin_mid*(1 + 1/(beta*A)) relative to Gt*Cf, falls in the 100..107 Cu window that gives steps
* <= 1% and a span >= 14% of the target gain, and k(7.5) ~ 1 at tt. Cf = 10 made each step 1.03%.
xcinp xp topp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=95 mult=95
xcinn xn topn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=95 mult=95
xcfp xp outp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=11 mult=11
xcfn xn outn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=11 mult=11
xt0 vss vcm topp topn xp xn tc0 tcb0 mgs_resamp_trim
xt1 vss vcm topp topn xp xn tc1 tcb1 mgs_resamp_trim
xt2 vss vcm topp topn xp xn tc2 tcb2 mgs_resamp_trim
xt3 vss vcm topp topn xp xn tc3 tcb3 mgs_resamp_trim
xt4 vss vcm topp topn xp xn tc4 tcb4 mgs_resamp_trim
xt5 vss vcm topp topn xp xn tc5 tcb5 mgs_resamp_trim
xt6 vss vcm topp topn xp xn tc6 tcb6 mgs_resamp_trim
xt7 vss vcm topp topn xp xn tc7 tcb7 mgs_resamp_trim
xt8 vss vcm topp topn xp xn tc8 tcb8 mgs_resamp_trim
xt9 vss vcm topp topn xp xn tc9 tcb9 mgs_resamp_trim
xt10 vss vcm topp topn xp xn tc10 tcb10 mgs_resamp_trim
xt11 vss vcm topp topn xp xn tc11 tcb11 mgs_resamp_trim
xt12 vss vcm topp topn xp xn tc12 tcb12 mgs_resamp_trim
xt13 vss vcm topp topn xp xn tc13 tcb13 mgs_resamp_trim
xt14 vss vcm topp topn xp xn tc14 tcb14 mgs_resamp_trim

* ---- reset switches: lvt transmission gates (they sit near vcm and vr; O-r4) ----------------------
* input reset to vr: xp carries ~0.55 pF at ss; 10 um + 10 um lvt is ~1.7 kohm at ss_cold (size/switch.csv,
* tg_lvt 17 kohm*um at 0.9 V): tau ~ 0.95 ns, so the CDAC's last step (c8 fall, up to 3 mV on the
* top plate) has settled to 0.15% (~4 uV) when the reset opens at c9 fall. The first cut's 3 um
* (tau ~3.2 ns) left ~0.1 mV of that step on xp - xn at ss_cold, a code-dependent error that the
* in-place row caught (adc at ss_cold: 123 uV against 50; docs/notes.md).
xsinpn xp rst vr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinpp xp rstb vr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinnn xn rst vr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinnp xn rstb vr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* output reset to vcm: with xp at vr this puts Cf back to its reset charge; while amp = 1 and rst = 1
* (c9 rise to c9 fall) it also holds the outputs against the core's small current mismatch
* (a few uA, replica-matched), 4 kohm at ss_cold.
xsoppn outp rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsoppp outp rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsonnn outn rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsonnp outn rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- core: nmos-input telescopic cascode, 80 units a side (~127 uA a side at tt) ------------------
* tail: 160 lvt units 0.5/0.5, gm/ID ~ 14 at 3 uA/um (size/mos_nfet_01v8_lvt.csv, L = 0.5), ~0.12 V
* saturation against the ~0.19 V the reference gives it; its gate cmc is the CMFB node.
xmt tl cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=160 mult=160 ad=0.075 as=0.075 pd=0.6 ps=0.6
* series switch: cuts the current while amp = 0; 4 mV drop at tt
xmsn cs amp tl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8 ad=0.75 as=0.75 pd=5.6 ps=5.6
* input pair: lvt (the input common mode vr ~ 0.86 V must leave ~0.2 V to the tail), units 0.8/0.18:
* gm/ID ~ 21 at 1.9 uA/um (size/mos_nfet_01v8_lvt.csv, L = 0.15 and 0.25), gm = 2.5 mS, Cgg 49 fF.
* L = 0.18, not 0.15, for gds (A: 0.15 loses ~4 dB); not 0.25, whose Cgs costs beta (tau +11%).
* W: 0.8 um units beat 0.5 (gm/ID) and 1.0 or 1.5 (Cgs on xp) for settling at ss_hot.
xmip dp xp cs vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.18 m=80 mult=80 ad=0.12 as=0.12 pd=0.9 ps=0.9
xmin dn xn cs vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.18 m=80 mult=80 ad=0.12 as=0.12 pd=0.9 ps=0.9
* nmos cascodes: regular nfet units 0.5/0.5, gm/ID ~ 14 (size/mos_nfet_01v8.csv, L = 0.5, gm/gds
* ~ 90 at the operating point); gate vcn from the wide-swing bias below.
xmcp outp vcn dp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=80 mult=80 ad=0.075 as=0.075 pd=0.6 ps=0.6
xmcn outn vcn dn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=80 mult=80 ad=0.075 as=0.075 pd=0.6 ps=0.6
* pmos cascodes: pfet units 1.5/0.5, gm/ID ~ 13 (size/mos_pfet_01v8.csv, L = 0.5), 0.13 V of
* saturation: at 1.7 V the stack must fit load + switch + cascode under an output of 1.14 V.
xmpcp outp vcp wp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=80 mult=80 ad=0.225 as=0.225 pd=1.6 ps=1.6
xmpcn outn vcp wn vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=80 mult=80 ad=0.225 as=0.225 pd=1.6 ps=1.6
* pmos series switches between load and cascode (8 mV drop at tt)
xmspp wp ampb lp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.75 as=0.75 pd=5.6 ps=5.6
xmspn wn ampb ln vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.75 as=0.75 pd=5.6 ps=5.6
* pmos loads: the same units as the cascodes, 1.5/0.5 (B-1: L >= 0.5), gm/ID ~ 12. L = 0.5 rather
* than 1 keeps the gate area (and the charge kicked onto vbp when they leave triode at amp rise) a
* quarter of the L = 1 version; the lost output resistance costs ~1 dB of A.
xmplp lp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=80 mult=80 ad=0.225 as=0.225 pd=1.6 ps=1.6
xmpln ln vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=80 mult=80 ad=0.225 as=0.225 pd=1.6 ps=1.6

* ---- switched-capacitor CMFB on the tail ---------------------------------------------------------
* Cc = 14 Cu from each output to cmc: it stores vcm - vbn while rst = 1, then moves the tail gate by
* k = 2 Cc/(2 Cc + C(cmc)) ~ 0.2 of the output common-mode change. With the replica bias the loop
* starts balanced, so the output common mode stays within 29 mV of vcm at every corner.
xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=14 mult=14
xccn cmc outn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=14 mult=14
xscm cmc rst vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
* kick compensation: while amp = 0 the tail and the loads sit in triode with Vds = 0 and the cascodes
* are cut off. At amp rise the tail and loads lose part of their channel charge (cmc up, vbp down),
* the cascodes' channels form (vcp up ~0.1 V, vcn down ~30 mV) and the input pair turning on pulls vr
* down ~25 mV; the lines recover over ~100 ns, which drifts the gain through the settling window and
* moves the output common mode. MIM caps from amp (rising) and ampb (falling) return the charge,
* sized at tt: what is left over corners is at most 15 mV on vcp and 11 mV on the other lines
* (ss_cold and ff_hot the extremes).
xkcm cmc ampb sky130_fd_pr__cap_mim_m3_1 w=3.7 l=1
xkbp vbp amp sky130_fd_pr__cap_mim_m3_1 w=9.6 l=1
xkcp vcp ampb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xkcn vcn amp sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xkvr vr amp sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45

* ---- static bias (always on: 21.2 uA, 38 uW at tt) -----------------------------------------------
* Kept on so that no line has to come up in the 3.1 ns between amp rise and rst fall; the lines
* carry MOS decoupling against the amp-edge kicks. Core current over corners (tt = 255 uA):
* ss_cold -15%, ss_hot +7%, ff_cold -10%, ff_hot +10%.
* Reference: beta multiplier of tail units (K = 16) with Rb (n+ diffusion, ~77 kohm) under the K
* side. Rb in n+ diffusion (120 ohm/sq, +1.4e-3/K, +-10%) rather than poly: the
* multiplier's T/Rb then rises ~13% from -40 C to 85 C instead of ~40%, which keeps the current up
* at ss_cold (poly Rb gave -30% there and 0.64% of settling error).
* Mismatch: vbn sets both the tail's unit current and, through the multiplier, IU itself, so a Vt
* error of the vbn diode counts twice; with one diode unit and K = 4 (IU*Rb = 72 mV) 10 mV moved IU
* by 15% and a tail unit's current by 14% more, and a die 1.3 sigma out starved the core (k -25%
* on the extraction, docs/notes.md). K = 16 doubles IU*Rb (128 mV: 8% for 10 mV), and the vbn
* diode is 8 tail units fed by 8 mirror units at IU each (sigma(Vt)/2.8, 7 IU more static
* current); Rb 152 -> 268 um keeps IU (vbn 0.612 V at tt, within 2.1 mV at the four other corners).
xmpa pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmb2 pa vbn rb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Rb: 20 segments of 13.4 um in the layout
xrb rb vss vss sky130_fd_pr__res_generic_nd w=0.42 l=268
xmpb vbn pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 m=8 mult=8 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmb1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* start-up: a weak pull-up (four long pfets in series, ~0.2 uA) on su; once vbn is up four tail units
* hold su near 0 and xsu3 is off. Starts from a 1 us supply ramp at all five corners.
xsu1a su vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu1b su1 vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu1c su2 vss su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu1d su3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 su vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsu3 pa su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Cascode gates, wide-swing style: each is the gate-source voltage of a weak copy of its cascode unit
* (L longer) at a fraction of IU, which sits above the unit's own by about its overdrive, so the
* device under each cascode keeps its saturation voltage plus a margin at every corner.
* vcp: weak pmos cascode unit (1.5/6) as a diode from vdd at ~IU/2 (a half-strength tail unit
* 0.5/1.0 sinks it): load vsd 0.25 V at tt, 0.21..0.29 V over corners.
xmpd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd vcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.0 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vr: an input unit as a diode at IU on vs0, so the core's input pair (also at IU a unit, gates at vr)
* puts its sources at ~vs0: 0.20 V at tt, 0.15..0.23 V over corners. vcn: a weak nmos cascode unit
* (0.42/8) as a diode at ~IU/2 on vs0: the input drains sit 0.11..0.20 V above their sources.
* Rs (n+ diffusion, ~93 kohm, 1.5 IU) carries both; IU*Rs rises with T like the tail's saturation
* voltage.
xmpr vr pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmir vr vr vs0 vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc vcn pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmcw vcn vcn vs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrs vs0 vss vss sky130_fd_pr__res_generic_nd w=0.42 l=340
* replica half circuit, one unit each: tail unit at vbn, input unit at vr, pmos cascode unit at vcp,
* load unit as a diode through the cascode -> vbp: the load gate voltage that carries the tail's unit
* current at the core's own drain voltages, so the CMFB starts balanced (no current reference).
xmt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2 vbp vr s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc2 vbp vcp w2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 w2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decoupling, MOS capacitors (gate on the line): ~0.22 pF vbn, ~0.12 pF vbp (near threshold),
* 0.33 pF vr, 0.45 pF vcn, 0.33 pF vcp. A quarter of the first cut's: each line is charged by a
* branch of IU or IU/2 (~1.5 or ~0.8 uA), so the first cut's 0.5..1.8 pF (plus the gates and, in
* reset, the inputs' Cin on vr) took 1.5..3.5 us to come up from zero and ~1 us to recover from the
* first reset's charge (review F-8). With the kick-compensation caps above carrying the edge
* charge, a quarter keeps the output common mode within 17 mV and the settling error within 0.35%
* (resamp bench, ss_cold and ff_hot) and brings every line within 2% in about 1.2 us from a 10 ns
* supply ramp (resamp_startup).
xdbn vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdvr vss vr vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=3.75 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdcn vss vcn vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdcp vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=3.75 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends mgs_resamp
