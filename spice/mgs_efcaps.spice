* mgs_efcaps: the switched residue capacitors that realise H_EF = 2 - z^-1 by charge sharing onto
* the CDAC top plates (architecture sections 2 and 4).
* Ports: vdd vss vcm ampp ampn topp topn clr chg0 chg1 chg2 sa0 sa1 sa2 sb0 sb1 sb2 sc0 sc1 sc2
*
* Three slots; each holds, per side, three identical Cef units u1 u2 u3 (2Cef = u1 + u2, Cef = u3),
* each unit with its own identical switches [O-r3]:
*   chgK & !clr : every unit of slot K to the amplifier output (writes G*r(n)); ampp -> P units
*   chgK &  clr : every unit of slot K to vcm (writes zero: overload, reset, cal_start, cal_done)
*   saK : u1, u2 straight onto the top plates (P units -> topp):  +2*k*r(n-1)
*   sbK : u3 crossed (P unit -> topn, N unit -> topp):            -k*r(n-2)
*   scK : u3 straight (calibration only)
* u1 and u2 carry a crossed switch that never closes (gate held off), so that all three units
* see the same switch parasitics on both paths and the conversion path (sa/sb) and the
* calibration path (sc/sb) differ only in which identical switch closes [O-r3].
* Far plates (MIM c1, metal 3) sit on vcm; the unit's top plate (c0) is the switched node.
* Cef = 69 Cu. k = G*Cef_eff/Ctot must reach 1 in the middle of the trim: with the drawn
* amplifier (its extraction carries ~0.19 fF of wiring on every unit and xp wiring beside Cin and
* Cf) Cef = 66 left k at 0.970 between codes 7 and 8 and the span at 13.72% (calib at tt on the
* extraction); 69 moves every k by +2.9% (Cef_eff +4.3%, Ctot +1.3%), which centres the trim and
* scales the steps (0.93..0.96%) and the span (~14.1%) with it. First cut: 66, set on the
* schematic so that the amplifier's mid-trim Cin_active/Cf*(1 + 1/(beta*A)) sat in the
* 100..107 Cu window where 15 units of 1 Cu give steps <= 1% and a span >= 14% (docs/notes.md,
* trim window).

* ---- logic (static CMOS; size/inverter.csv FO4 ~50 ps at tt) ----
.subckt mgs_efcaps_inv vdd vss a y wn=0.42
XMn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W={2*wn} L=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
.ends mgs_efcaps_inv

.subckt mgs_efcaps_nor2 vdd vss a b y
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp1 y a x vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.45 as=0.45 pd=3.9 ps=3.9
XMp2 x b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.45 as=0.45 pd=3.9 ps=3.9
.ends mgs_efcaps_nor2

* ---- an lvt transmission gate: gn/gp are its gate lines (gn = 1, gp = 0 closes it) ----
* Near vcm the lvt TG is 17 kohm*um at ss_cold and 3.2 kohm*um at tt (size/switch.csv) [O-r4].
.subckt mgs_efcaps_tg a b gn gp vdd vss w=5
XMn a gn b vss sky130_fd_pr__nfet_01v8_lvt W={w} L=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XMp a gp b vdd sky130_fd_pr__pfet_01v8_lvt W={w} L=0.35 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends mgs_efcaps_tg

* ---- a gate-line driver: in -> (gn, gp) through two inverters (w = 1.68 drives the ~30 fF of
* six 5 um TGs in ~0.1 ns, size/inverter.csv) ----
.subckt mgs_efcaps_drv vdd vss in gn gp
XI1 vdd vss in gp mgs_efcaps_inv wn=1.68
XI2 vdd vss gp gn mgs_efcaps_inv wn=1.68
.ends mgs_efcaps_drv

* ---- one Cef unit with its four switches ----
* Every switch junction on q holds charge with the unit and shares it (Cef_eff = Cef + Cq), and
* every share switch also loads both top plates (Ctot): the widths are the smallest that settle.
* wr: write from the amplifier, w = 3 um: 5.7 kohm x 0.17 pF = 1 ns at ss_cold, small against
*     the amplifier's 30 ns (size/switch.csv, lvt TG at 0.9 V: 17 kohm*um at ss_cold);
* cl: clear to vcm, w = 1 um: 17 kohm x 0.17 pF = 2.9 ns, settled in the 31 ns window;
* st, cr: straight and crossed share, w = 3 um: the 2Cef share (two units in parallel) settles
*     with tau ~0.45 ns at ss_cold and the single crossed Cef with ~0.9 ns: 1 LSB of injected
*     charge is within 0.04 LSB at the MSB decision 3.1 ns later, and settled for the LSBs.
.subckt mgs_efcaps_unit vdd vss vcm amp top topx wrn wrp cln clp stn stp crn crp
XC q vcm sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=69 mult=69
XSw q amp wrn wrp vdd vss mgs_efcaps_tg w=3
XSc q vcm cln clp vdd vss mgs_efcaps_tg w=1
XSs q top stn stp vdd vss mgs_efcaps_tg w=3
XSx q topx crn crp vdd vss mgs_efcaps_tg w=3
.ends mgs_efcaps_unit

* ---- one slot: write/clear decode, gate-line drivers and three units per side ----
.subckt mgs_efcaps_slot vdd vss vcm ampp ampn topp topn clrb clr chg sa sb sc
* wr = chg & !clr = nor(!chg, clr); cl = chg & clr = nor(!chg, !clr)
XIc vdd vss chg chgb mgs_efcaps_inv
XGw vdd vss chgb clr wr mgs_efcaps_nor2
XGc vdd vss chgb clrb cl mgs_efcaps_nor2
XDw vdd vss wr wrn wrp mgs_efcaps_drv
XDc vdd vss cl cln clp mgs_efcaps_drv
XDa vdd vss sa san sap mgs_efcaps_drv
XDb vdd vss sb sbn sbp mgs_efcaps_drv
XDs vdd vss sc scn scp mgs_efcaps_drv
* u1, u2 (2Cef): straight = sa, crossed never closes (gates tied off: n to vss, p to vdd)
XUp1 vdd vss vcm ampp topp topn wrn wrp cln clp san sap vss vdd mgs_efcaps_unit
XUp2 vdd vss vcm ampp topp topn wrn wrp cln clp san sap vss vdd mgs_efcaps_unit
XUn1 vdd vss vcm ampn topn topp wrn wrp cln clp san sap vss vdd mgs_efcaps_unit
XUn2 vdd vss vcm ampn topn topp wrn wrp cln clp san sap vss vdd mgs_efcaps_unit
* u3 (Cef): straight = sc, crossed = sb
XUp3 vdd vss vcm ampp topp topn wrn wrp cln clp scn scp sbn sbp mgs_efcaps_unit
XUn3 vdd vss vcm ampn topn topp wrn wrp cln clp scn scp sbn sbp mgs_efcaps_unit
.ends mgs_efcaps_slot

.subckt mgs_efcaps vdd vss vcm ampp ampn topp topn clr chg0 chg1 chg2 sa0 sa1 sa2 sb0 sb1 sb2
+ sc0 sc1 sc2
XIclr vdd vss clr clrb mgs_efcaps_inv
XS0 vdd vss vcm ampp ampn topp topn clrb clr chg0 sa0 sb0 sc0 mgs_efcaps_slot
XS1 vdd vss vcm ampp ampn topp topn clrb clr chg1 sa1 sb1 sc1 mgs_efcaps_slot
XS2 vdd vss vcm ampp ampn topp topn clrb clr chg2 sa2 sb2 sc2 mgs_efcaps_slot
.ends mgs_efcaps
