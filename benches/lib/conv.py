"""The whole converter on transistors with the controller in d_cosim: the deck that the adc and
calib benches share (spice/mgs_core.spice, rtl/mgs_ctrl.sv through benches/lib/ctrl_xspice.inc).

Sequence: the supply, the references and vcm ramp from 0 to their values in T_RAMP; rst_n rises
at t_rst; cal_start pulses for one clock cycle at t_cal (never when None). Starting from zero,
with no operating point computed with the controller's outputs at 0 (d_cosim starts them there),
is what a power-up does (review F-8).
"""
import os
import subprocess

from mgs import ROOT, TCLK, clock_source, fail

T_RAMP = 10e-9


def build_cosim(workdir, tag, params=()):
    """Builds the controller's d_cosim library into workdir/cosim (params: -GNAME=VALUE for
    the cosim top); returns the include file."""
    out = os.path.join(workdir, "cosim")
    r = subprocess.run(["bash", "benches/ctrl/build_cosim.sh", out, *params], cwd=ROOT,
                       capture_output=True, text=True, timeout=900)
    if r.returncode != 0:
        fail(f"{tag}: the controller's d_cosim library did not build:\n" + r.stdout + r.stderr)
    so = os.path.join(out, "mgs_ctrl_cosim.so")
    inc = open(os.path.join(ROOT, "benches", "lib", "ctrl_xspice.inc")).read()
    path = os.path.join(workdir, "ctrl_xspice.inc")
    with open(path, "w") as fh:
        fh.write(inc.replace("MGS_CTRL_SO", so))
    return path


def first_frame(t_rst):
    """c0 of frame 0: the third rising clock edge after rst_n rises (two-flop synchroniser);
    the clock rises at 3.125 ns + k * 6.25 ns (the controller sees it 30 ps later:
    benches/lib/mgs.py, clock_source)."""
    k = int((t_rst - 3.125e-9) / TCLK) + 1
    return 3.125e-9 + (k + 2) * TCLK


def deck(s, inc, title, t_end, vinp, vinn, t_rst, tc_code, t_cal=None, save="", control=""):
    """The deck: s a Setup, inc the include of build_cosim, vinp/vinn the input levels (V, held
    from the ramp on), tc_code the trim code forced on the controller's tc_code input, save the
    extra vectors to save, control the lines after the transient (measures, echo)."""
    p = s.params

    def ramp(v):
        return f"pwl(0 0 {T_RAMP:.3e} {v})"

    tc = [(tc_code >> b) & 1 for b in (3, 2, 1, 0)]
    if t_cal is None:
        cal = "Vcal cal_start 0 0"
    else:
        cal = (f"Vcal cal_start 0 pwl(0 0 {t_cal:.9e} 0 {t_cal + 20e-12:.9e} {s.vdd} "
               f"{t_cal + TCLK:.9e} {s.vdd} {t_cal + TCLK + 20e-12:.9e} 0)")
    # reltol 3e-4: the same ten frames at 1e-4 and 3e-4 took the same decisions (every code
    # equal, power within 0.1 uW) in 62% of the time; 1e-3 changed a decision (docs/notes.md).
    # KLU: the same codes, 1.26x faster (docs/notes.md, runs).
    return s.preamble(title, core=True, reltol="3e-4") + f""".options klu
.include {inc}
Vvdd vdd 0 {ramp(s.vdd)}
Vvrefp vrefp 0 {ramp(p['vrefp'])}
Vvrefn vrefn 0 {ramp(p['vrefn'])}
Vvcm vcm 0 {ramp(p['vcm'])}
Vinp vinp 0 {ramp(f'{vinp:.6f}')}
Vinn vinn 0 {ramp(f'{vinn:.6f}')}
{clock_source(s.workdir, t_end)}
Vrst rst_n 0 pwl(0 0 {t_rst:.9e} 0 {t_rst + 20e-12:.9e} {s.vdd})
{cal}
Vtc3 tc_code3 0 {tc[0] * s.vdd}
Vtc2 tc_code2 0 {tc[1] * s.vdd}
Vtc1 tc_code1 0 {tc[2] * s.vdd}
Vtc0 tc_code0 0 {tc[3] * s.vdd}
XCTRL clk rst_n cal_start cmp_p cmp_n tc_code3 tc_code2 tc_code1 tc_code0
+ smp rst_top cmp_clk b7 b6 b5 b4 b3 b2 b1 b0 cal s3 s2 s1 s0 f1 f0 clr
+ chg2 chg1 chg0 sa2 sa1 sa0 sb2 sb1 sb0 sc2 sc1 sc0 amp_rst amp_en
+ tc14 tc13 tc12 tc11 tc10 tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_valid cal_done cal_err
+ mgs_ctrl_xspice
* the step array's four lines map to s1p s1n s2p s2n as s0 s1 s2 s3, the fine units f1 f2 as
* f1 f0 (the controller's f[1], f[0])
XCORE vdd 0 vrefp vrefn vcm vinp vinn smp rst_top cmp_clk
+ b7 b6 b5 b4 b3 b2 b1 b0 s0 s1 s2 s3 f1 f0
+ clr chg0 chg1 chg2 sa0 sa1 sa2 sb0 sb1 sb2 sc0 sc1 sc2 amp_rst amp_en
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 cmp_p cmp_n mgs_core
* the controller's inputs and wiring on the comparator outputs
Ccp cmp_p 0 5f
Ccn cmp_n 0 5f
Bdout dcode 0 v = (128*v(dout7) + 64*v(dout6) + 32*v(dout5) + 16*v(dout4) + 8*v(dout3)
+ + 4*v(dout2) + 2*v(dout1) + v(dout0)) / {s.vdd}
Rdc dcode 0 1meg
Btc tcode 0 v = (v(tc0) + v(tc1) + v(tc2) + v(tc3) + v(tc4) + v(tc5) + v(tc6) + v(tc7) + v(tc8)
+ + v(tc9) + v(tc10) + v(tc11) + v(tc12) + v(tc13) + v(tc14)) / {s.vdd}
Rtc tcode 0 1meg
.control
set num_threads=1
save dcode tcode dout_valid cal_done cal_err {save}
tran 0.1n {t_end:.9e} 0 1n
{control}
.endc
.end
"""
