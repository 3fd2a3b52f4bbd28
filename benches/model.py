#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    model fit, model HD3 against transistors, biquad IM3
# ------------------------------------------------------------------------------

import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import hd3_post                                                        # noqa: E402
from garnet import model_fit                                           # noqa: E402
from garnet.model_fit import ModelFitError                             # noqa: E402
from garnet.ngspice import NgspiceError, run_batch, top_level_text      # noqa: E402
from garnet.rawfile import RawFileError, read_raw                      # noqa: E402
from garnet.spectrum import SpectrumError, two_tone                    # noqa: E402

TOP               = ROOT / "design" / "garnet_rail.spice"
BENCH_FIXTURE     = ROOT / "benches" / "fixture.spice"
START_GUESSES     = ROOT / "benches" / "start.spice"
HD3_FIXTURE       = ROOT / "benches" / "hd3_fixture.spice"
OSDI              = ROOT / "build" / "garnet_rail.osdi"
SOURCE            = ROOT / "model" / "garnet_rail.va"
MODEL_WRAPPER     = ROOT / "model" / "garnet_rail.spice"

VOCM              = 1.65

# biquad, 20 kOhm everywhere, Q set by the capacitor ratio
BIQUAD_F0         = 1e6
BIQUAD_Q          = 1 / math.sqrt(2)
BIQUAD_R          = 20e3
TONES             = (0.95e6, 1.05e6)
TONE_SPACING      = 50e3       # every tone and product is a whole number of this
OUTPUT_PEAK       = 1.0        # V differential, two tones together, 2 Vpp
CMIM_DENSITY      = 1.5e-15    # F/um2 of cap_cmim, typical
BIQUAD_SETTLE     = 5e-6
BIQUAD_RECORD     = 1 / TONE_SPACING
BIQUAD_POINTS     = 16384
LEAKAGE_LIMIT_DBC = -100.0
CUBIC_PARAMETERS  = ("a3_low", "a3_mid", "a3_high", "a3_out")
VARIANTS          = {"input_cubic": ("a3_low", "a3_mid", "a3_high"), "output_cubic": ("a3_out",), "linear": ()}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def transistors(header, netlist):
    return (f".include {header}\n"
            f".include {netlist}\n"
            f"{top_level_text(TOP)}\n"
            f".include {BENCH_FIXTURE}\n")


def model_parts(header, parameters):
    return (f".include {header}\n"
            f"{model_fit.model_card(parameters)}"
            f".include {MODEL_WRAPPER}\n"
            f".include {BENCH_FIXTURE}\n")


def load_model():
    return f".control\npre_osdi {OSDI}\n.endc\n"


# ------------------------------------------------------------------------------
# Block benches on transistors
# ------------------------------------------------------------------------------
# The input core drives folded nodes held at their operating voltages, as in
# benches/core_gm.sp. Tolerances are tight because the cubic term is about
# 1e-3 of the signal current.
CORE_BENCH = """
xbias   VDD 0 IBIAS VBN VBNC VBP VBPC VSWN VSWP bias
xcore   VDD 0 INP INN AP AN BP BN VBN VBP VSWN VSWP NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+       PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 input_core

Vap     AP      0       {{vdd-0.42}}
Van     AN      0       {{vdd-0.42}}
Vbp     BP      0       0.35
Vbn     BN      0       0.35

Vcm     cm      0       1.65
Vdp     drive_p cm      dc 0
Edn     drive_n cm      drive_p cm -1
Rsp     drive_p INP     50
Rsn     drive_n INN     50

.nodeset v(IBIAS)=0.86
.options reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
save i(Vap) i(Van) i(Vbp) i(Vbn) v(INP) v(INN) v(cm)
{transfers}
dc Vcm 0.5 2.8 0.05 Vdp -0.0005 0.0005 0.001
write core_cm.raw i(Vap) i(Van) i(Vbp) i(Vbn) v(INP) v(INN) v(cm)
destroy all
.endc
"""

CORE_TRANSFER = """alter Vcm dc = {level}
dc Vdp {low} {high} {step}
write core_{label}.raw i(Vap) i(Van) i(Vbp) i(Vbn) v(INP) v(INN) v(cm)
destroy all"""


def core_deck(header, netlist):
    labels = {"low": "0p9", "mid": "1p65", "high": "2p4"}
    transfers = "\n".join(CORE_TRANSFER.format(level=level, label=labels[name], low=-model_fit.CORE_SWEEP,
                                               high=model_fit.CORE_SWEEP, step=model_fit.CORE_STEP)
                          for name, level in model_fit.CORE_CMS.items())
    return ("garnet_rail model fit: input core DC transfer\n"
            + transistors(header, netlist) + CORE_BENCH.format(transfers=transfers) + ".end\n")


# The whole OTA in unity differential feedback through VCVS, as in the trim
# bench: each input is the common-mode source plus half the opposite output
# difference, so the input CM stays at VOCM whatever the outputs do. Each
# output carries 2 pF and 20 kOhm to that source, the load of the hd3 bench at
# 1.65 V. The output-stage transfer is read between the mean of each side's
# two gates and the outputs. A first form of this deck, whose input CM
# followed the outputs, at reltol 1e-5, lost its operating point at tt, so
# this one keeps the trim bench's network and its reltol of 1e-4.
LOOP_BENCH = """
.include {start}

xdut    VDD 0 INP INN OUTP OUTN VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+       PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail

vcm     cm      0       dc {{vocm}}
Cloadp  OUTP    cm      2p
Cloadn  OUTN    cm      2p
xrloadp OUTP    cm      r20k
xrloadn OUTN    cm      r20k

Vsignal signal  0       dc 0 ac 1 pwl({pwl})
efbp1   inp_a   cm      OUTN    0       0.5
efbp2   inp_b   inp_a   OUTP    0       -0.5
esigp   inp_s   inp_b   signal  0       0.5
efbn1   inn_a   cm      OUTP    0       0.5
efbn2   inn_b   inn_a   OUTN    0       -0.5
esign   inn_s   inn_b   signal  0       -0.5
Rinp    inp_s   INP     50
Rinn    inn_s   INN     50

.options reltol=1e-4 vntol=1e-9

.control
save v(INP) v(INN) v(OUTP) v(OUTN) v(VDD) v(xdut.gpp) v(xdut.gnp) v(xdut.gpn) v(xdut.gnn)
ac dec 20 1k 1g
write loop_ac.raw v(INP) v(INN) v(OUTP) v(OUTN)
destroy all
dc Vsignal 0 {sweep} {step}
write output_up.raw v(INP) v(INN) v(OUTP) v(OUTN) v(xdut.gpp) v(xdut.gnp) v(xdut.gpn) v(xdut.gnn)
destroy all
dc Vsignal 0 {negative_sweep} {negative_step}
write output_down.raw v(INP) v(INN) v(OUTP) v(OUTN) v(xdut.gpp) v(xdut.gnp) v(xdut.gpn) v(xdut.gnn)
destroy all
tran 2n {stop} 0 2n
write step.raw v(OUTP) v(OUTN) v(VDD)
destroy all
.endc
"""


def loop_deck(header, netlist):
    pwl = " ".join(f"{moment:.6g} {level:.6g}" for moment, level in model_fit.step_source())
    body = LOOP_BENCH.format(start=START_GUESSES, pwl=pwl, sweep=model_fit.OUTPUT_SWEEP,
                             step=model_fit.OUTPUT_STEP, negative_sweep=-model_fit.OUTPUT_SWEEP,
                             negative_step=-model_fit.OUTPUT_STEP, stop=model_fit.STEP_TIMES["end"])
    return "garnet_rail model fit: loop gain, output stage, slew and clipping\n" + transistors(header, netlist) + body + ".end\n"


# ------------------------------------------------------------------------------
# HD3 runs
# ------------------------------------------------------------------------------

def transistor_hd3_deck(header, netlist):
    return ("garnet_rail closed-loop HD3 on transistors\n" + transistors(header, netlist)
            + f".include {START_GUESSES}\n.include {HD3_FIXTURE}\n.end\n")


def model_hd3_deck(header, parameters):
    return ("garnet_rail closed-loop HD3 on the Verilog-A model\n" + model_parts(header, parameters)
            + f".include {HD3_FIXTURE}\n" + load_model() + ".end\n")


# ------------------------------------------------------------------------------
# Biquad
# ------------------------------------------------------------------------------
# Tow-Thomas lowpass with every resistor at 20 kOhm: Q = sqrt(C1 / C2).
BIQUAD_BENCH = """
.param supply_start = 1

* two tones, each side about the input CM through 50 Ohm
vscm    scm     0       dc {vocm}
vt1p    t1p     scm     sin(0 {half1} {f1})
vt2p    srcp_v  t1p     sin(0 {half2} {f2})
vt1n    t1n     scm     sin(0 {minus_half1} {f1})
vt2n    srcn_v  t1n     sin(0 {minus_half2} {f2})
rsrcp   srcp_v  srcp    50
rsrcn   srcn_v  srcn    50

* lossy integrator
xrin1p  srcp    ip1     r20k
xrin1n  srcn    in1     r20k
xcf1p   bpn     ip1     cap_cmim w={side1}u l={side1}u
xcf1n   bpp     in1     cap_cmim w={side1}u l={side1}u
xrq1p   bpn     ip1     r20k
xrq1n   bpp     in1     r20k
xrfb1p  lpn     ip1     r20k
xrfb1n  lpp     in1     r20k
xota1   VDD 0 ip1 in1 bpp bpn VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+       PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail

* integrator
xrin2p  bpp     ip2     r20k
xrin2n  bpn     in2     r20k
xcf2p   lpn     ip2     cap_cmim w={side2}u l={side2}u
xcf2n   lpp     in2     cap_cmim w={side2}u l={side2}u
xota2   VDD 0 ip2 in2 lpp lpn VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+       PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail

.options reltol=1e-6 vntol=1e-10 abstol=1e-14 method=gear

.control
save lpp lpn
tran 1n {stop} 0 1n
write biquad.raw v(lpp) v(lpn)
destroy all
.endc
"""


def biquad_capacitors():
    c2 = 1 / (2 * math.pi * BIQUAD_F0 * BIQUAD_R * BIQUAD_Q)
    c1 = BIQUAD_Q ** 2 * c2
    return c1, c2


def biquad_gain(frequency):
    c1, c2 = biquad_capacitors()
    s = 2j * math.pi * frequency
    return 1 / (s * s * BIQUAD_R ** 2 * c1 * c2 + s * BIQUAD_R * c2 + 1)


def biquad_deck(header, parameters, output_peak=OUTPUT_PEAK):
    c1, c2 = biquad_capacitors()
    side1, side2 = (math.sqrt(value / CMIM_DENSITY) for value in (c1, c2))
    amplitudes = [output_peak / 2 / abs(biquad_gain(tone)) for tone in TONES]
    body = BIQUAD_BENCH.format(vocm=VOCM, f1=TONES[0], f2=TONES[1],
                               half1=amplitudes[0] / 2, half2=amplitudes[1] / 2,
                               minus_half1=-amplitudes[0] / 2, minus_half2=-amplitudes[1] / 2,
                               side1=f"{side1:.3f}", side2=f"{side2:.3f}",
                               stop=BIQUAD_SETTLE + BIQUAD_RECORD)
    return ("garnet_rail model: two-tone IM3 of the 1 MHz biquad\n" + model_parts(header, parameters)
            + body + load_model() + ".end\n")


def biquad_output(path):
    plots = [plot for plot in read_raw(path) if plot.plotname.lower().startswith("transient")]
    if len(plots) != 1:
        raise BenchError(f"{path}: expected one transient plot, found {len(plots)}")
    plot = plots[0]
    return plot.get("time").real, plot.get("v(lpp)").real - plot.get("v(lpn)").real


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    started = time.monotonic()
    run_batch(deck, folder)
    return time.monotonic() - started


def hd3_figures(folder):
    results = hd3_post.analyse(folder)
    return {label: found.hd3_dbc for label, found in results.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the cells", file=sys.stderr)
        return 2

    started = time.monotonic()
    try:
        if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
            raise BenchError(f"{OSDI.relative_to(ROOT)} is missing or older than its source: run make model")
        for path in (header, netlist, BENCH_FIXTURE, START_GUESSES, HD3_FIXTURE, MODEL_WRAPPER):
            if not Path(path).is_file():
                raise BenchError(f"{path} not found")

        # block benches and fit
        blocks = folder / "blocks"
        seconds = run(core_deck(header, netlist), blocks, "core")
        print(f"input core DC transfer on transistors: {seconds:.1f} s")
        seconds = run(loop_deck(header, netlist), blocks, "loop")
        print(f"loop gain, output stage, slew and clipping on transistors: {seconds:.1f} s")
        parameters, figures, (vicm, gm) = model_fit.fit_folder(blocks)

        print("figures from the transistor block benches (input_core extracted, other blocks schematic), "
              "and the largest error of the fitted loop gain up to 100 MHz")
        for name, value in figures.items():
            print(f"block_{name} = {value:.6g}")
        print("gm table of the input core on transistors: " + ", ".join(
            f"{cm:.2f} V {1e3 * value:.4f} mS" for cm, value in zip(vicm, gm)))
        print("parameters of the Verilog-A model, fitted from the block benches")
        for name, value in parameters.items():
            print(f"parameter {name} = {value:.6g}")
        (folder / "model_parameters.spice").write_text(model_fit.model_card(parameters))

        # model runs
        seconds = run(model_hd3_deck(header, parameters), folder / "model_hd3", "hd3_model")
        model = hd3_figures(folder / "model_hd3")
        print(f"model hd3 run: {seconds:.1f} s")

        # The same run with each stage's cubic alone tells which stage sets
        # HD3, and with none shows what the fixture, the limiters and the time
        # steps leave.
        variants = {}
        for variant, kept in VARIANTS.items():
            changed = dict(parameters, **{name: 0.0 for name in CUBIC_PARAMETERS if name not in kept})
            run(model_hd3_deck(header, changed), folder / f"model_hd3_{variant}", f"hd3_model_{variant}")
            variants[variant] = hd3_figures(folder / f"model_hd3_{variant}")
        seconds = run(biquad_deck(header, parameters), folder / "biquad", "biquad")
        found = two_tone(*biquad_output(folder / "biquad" / "biquad.raw"), TONES, TONE_SPACING,
                         BIQUAD_SETTLE, BIQUAD_POINTS, LEAKAGE_LIMIT_DBC)
        print(f"model biquad run: {seconds:.1f} s")

        # transistor hd3, same fixture and post-processing
        seconds = run(transistor_hd3_deck(header, netlist), folder / "hd3", "hd3_transistors")
        extracted = hd3_figures(folder / "hd3")
        print(f"transistor hd3 run: {seconds:.1f} s")

        label, error = model_fit.worst_error(model, extracted)
    except (NgspiceError, ModelFitError, RawFileError, SpectrumError, hd3_post.PostError, BenchError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print("figures from the extracted transistors (input_core extracted, other blocks schematic), hd3 bench fixture")
    for name, value in extracted.items():
        print(f"extracted_hd3_{name}_dbc = {value:.3f}")
    print("figures from the Verilog-A model with parameters fitted from block benches, hd3 bench fixture")
    for name, value in model.items():
        print(f"model_hd3_{name}_dbc = {value:.3f}")
    for name in model:
        print(f"model_hd3_error_{name}_db = {abs(model[name] - extracted[name]):.3f}")
    print("figures from the Verilog-A model with the input-stage cubic alone, the output-stage cubic alone, "
          "and neither, hd3 bench fixture")
    for variant, figures in variants.items():
        for name, value in figures.items():
            print(f"model_{variant}_hd3_{name}_dbc = {value:.3f}")
    print(f"worst model error at input CM {label.replace('p', '.')} V")
    print(f"hd3_error_db = {error:.3f}")
    print("figures from the Verilog-A model in the 1 MHz Tow-Thomas biquad, two tones at "
          f"{TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz")
    print(f"model_biquad_tone_low_v = {found.tones[0]:.5f}")
    print(f"model_biquad_tone_high_v = {found.tones[1]:.5f}")
    print(f"model_biquad_leakage_dbc = {found.leakage_dbc:.1f}")
    print(f"im3_dbc = {found.im3_dbc:.3f}")
    print(f"model bench took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
