* mgs_resamp: closed-loop dynamic residue amplifier (architecture sections 2-4; review B-1, O-1, B-5, L-5)
*
* (outp - outn) = +G (topp - topn), G = Cin_active/Cf / (1 + 1/(beta A)), Cin_active = F + code units,
* code = number of tcK at 1 (thermometer). F = 95, Cf = 11: G ~ 9.4 at mid trim.
*
* rst = 1 (conversion): the inputs xp/xn sit at vr, the outputs at vcm (so Cf holds vcm - vr, which
*          is how Cf is shorted here), the CMFB node cmc at vbn (the CMFB caps store vcm - vbn).
* amp = 1 (c9 rise to c15 fall): the core's current flows. It is switched by series devices (msn at
*          the tail, mspp/mspn under the loads), so no bias gate is charged at the amp edges.
* Sign: topp drives xp through Cin; xp is the gate whose drain side is outp, and Cf goes from outp to
*          xp, so a top-plate step of -r (the top reset) moves outp by +G r.
* Units: every device that the replica copies is built of units carrying IU (~2 uA at tt, set by the
*          reference); the replica branch is one unit of each, so it sits at the core's own currents
*          and voltages and gives the load gate voltage vbp that balances the tail.
* Capacitors: every one is cap_mim_m3_1 1 x 1 um (Cu = 2.645 fF), bottom plate c1 on the node that
*          is driven (top plate net, output), top plate c0 on the amplifier input side.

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
xirstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xirstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ampb drives the pmos series switches (2 x 50 um) and a kick-compensation cap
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
xcinp xp topp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=95
xcinn xn topn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=95
xcfp xp outp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=11
xcfn xn outn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=11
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

* ---- reset switches: lvt transmission gates (they sit near vcm; O-r4) ---------------------------
* input reset to vr: xp carries ~0.4 pF; 3 um + 3 um lvt is ~17/3 kohm at ss_cold
* (size/switch.csv, tg_lvt 17 kohm*um at 0.9 V), so a CDAC step at c8 fall has settled by c9 fall.
xsinpn xp rst vr vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinpp xp rstb vr vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinnn xn rst vr vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinnp xn rstb vr vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* output reset to vcm: with xp at vr this discharges Cf to its reset charge; it also carries the
* core's small current mismatch while amp = 1 and rst = 1 (c9 rise to c9 fall).
xsoppn outp rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsoppp outp rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsonnn outn rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsonnp outn rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- core: nmos-input telescopic cascode, 64 units a side -----------------------------------------
* tail: 2*64 lvt units 0.5/0.5; its gate cmc is the CMFB node.
xmt tl cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=128 ad=0.075 as=0.075 pd=0.6 ps=0.6
* series switch: cuts the current while amp = 0, ~10 mV drop
xmsn cs amp tl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 ad=0.75 as=0.75 pd=5.6 ps=5.6
* input pair: lvt, units 1/0.18 (gm/ID ~ 19 at ~2 uA/um, size/mos_nfet_01v8_lvt.csv); L = 0.18
* rather than 0.15 for gds (A), rather than 0.25 for Cgs (beta). Input common mode vr (~0.85 V)
* is made by the reference so that the tail keeps ~0.2 V at every corner.
xmip dp xp cs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.18 m=64 ad=0.15 as=0.15 pd=0.8 ps=0.8
xmin dn xn cs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.18 m=64 ad=0.15 as=0.15 pd=0.8 ps=0.8
* nmos cascodes: regular nfet L = 0.5 (gm/gds ~ 120, size/mos_nfet_01v8.csv); gate vcn ~ vr + 0.3
xmcp outp vcn dp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=6 ad=0.75 as=0.75 pd=5.6 ps=5.6
xmcn outn vcn dn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=6 ad=0.75 as=0.75 pd=5.6 ps=5.6
* pmos cascodes: units 1/0.5 (replicated), gate vcp
xmpcp outp vcp wp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=64 ad=0.15 as=0.15 pd=0.8 ps=0.8
xmpcn outn vcp wn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=64 ad=0.15 as=0.15 pd=0.8 ps=0.8
* pmos series switches between load and cascode (~15 mV drop)
xmspp wp ampb lp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12 ad=0.75 as=0.75 pd=5.6 ps=5.6
xmspn wn ampb ln vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12 ad=0.75 as=0.75 pd=5.6 ps=5.6
* pmos loads: units 0.75/0.5 (B-1: L >= 0.5); L = 0.5 rather than 1 keeps the gate area (and the
* kick on vbp when they leave triode at amp rise) a quarter of the L = 1 version, for ~13% of A.
xmplp lp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 m=64 ad=0.11 as=0.11 pd=0.7 ps=0.7
xmpln ln vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 m=64 ad=0.11 as=0.11 pd=0.7 ps=0.7

* ---- switched-capacitor CMFB on the tail ---------------------------------------------------------
* Cc = 16 Cu from each output to cmc; it stores vcm - vbn while rst = 1, then moves the tail gate by
* k = 2 Cc/(2 Cc + C(cmc)) ~ 0.3 of the output common-mode change.
xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xccn cmc outn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xscm cmc rst vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
* kick compensation: at amp rise the tail and the loads leave triode (Vds = 0 while off) and lose part
* of their channel charge: cmc is kicked up, vbp down. MIM caps from ampb (falling) and amp (rising)
* return the charge (sized at tt; the rest over corners is a few mV).
xkcm cmc ampb sky130_fd_pr__cap_mim_m3_1 w=2.6 l=1
xkbp vbp amp sky130_fd_pr__cap_mim_m3_1 w=4.6 l=1

* ---- static bias (always on) ---------------------------------------------------------------------
* The bias stays on so that no line has to come up within the 3 ns between amp rise and rst fall;
* the cost is ~5 IU of static current. Lines carry MOS decoupling against the amp-edge kicks.
* Reference: beta multiplier of tail units (K = 4, Rb under the K side). Rb is n+ diffusion
* (120 ohm/sq, +1.4e-3/K): the multiplier's T/Rb then rises only ~13% from -40 C to 85 C, instead
* of ~40% with poly, which keeps the core's current up at ss_cold where the caps are 31% high.
xmpa pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmb2 pa vbn rb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb rb vss vss sky130_fd_pr__res_generic_nd w=0.42 l=125
xmpb vbn pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmb1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* start-up: a weak pull-up (~0.1 uA) on su; once vbn is up four tail units hold su low
xsu1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 su vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsu3 pa su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vcp: a load unit as a diode (the load's vsg) less IU*Rp, sunk by a tail unit: the loads get
* ~0.3 V of vsd above the cascode's.
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
xrp pd vcp vss sky130_fd_pr__res_high_po w=0.35 l=120
xmnd vcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vr and vcn: IU from the multiplier's mirror; an input unit as a diode on Rs gives
* vr = IU*Rs + vgs(input unit), so the core's tail keeps IU*Rs ~ 0.2 V at every corner;
* vcn = vr + IU*Rc puts the input drains ~0.15 V above their sources.
xmpc vcn pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
xrc vcn vr vss sky130_fd_pr__res_high_po w=0.35 l=160
xmir vr vr vs0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs vs0 vss vss sky130_fd_pr__res_high_po w=0.35 l=110
* replica half circuit, one unit each: tail unit at vbn, input unit at vr, pmos cascode unit at vcp,
* load unit as a diode through the cascode -> vbp: the load gate voltage that carries the tail's unit
* current at the core's own drain voltages, so the CMFB starts balanced.
xmt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2 vbp vr s2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc2 vbp vcp w2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 w2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
* decoupling, MOS capacitors in inversion (~8.9 fF/um2)
xdbn vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdvr vss vr vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdcn vss vcn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdcp vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends mgs_resamp
