"""The model bench: block benches give the Verilog-A model its parameters, then model and chain per code.

Runs under signoff as a command bench at one corner. The blocks are biased by ideal sources at the
bias block's own currents and voltages, driven from an ideal source (the input stage from the 50 ohm
port) and loaded by the cells that follow them. Every parameter is measured afresh in this run.
"""

import math
import os
import sys

from pathlib import Path

import numpy as np

from . import iip3bench, linearity, noise, noisebench, records, spectrum

FREQUENCY = 433.92e6
TRIM = 7
CODES = range(13)
TONE_DBM = iip3bench.TONE_DBM
DETECTOR_LEVELS = (0.05, 0.07)
STEP_PERIODS = 130
KIT_CELLS = noisebench.KIT_CELLS


def header():
    return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def shunt_sources(code, ground="0"):
    return [f"vshunt{k} shunt_n{k} {ground} {{{'0' if k < code else 'vdd'}}}" for k in range(12)]


def die_supply():
    """The supply through the package to the die's rails, with the IP's decoupling on the die."""
    return [f'.include "{iip3bench.ROOT}/benches/package.spice"',
            "vsupply supply 0 {vdd}",
            "xpackage_supply supply vdd vss package_supply",
            "xdecoupling vdd vss ingavar_decoupling"]


def code_steps(body):
    """Control lines that set each code from 0 to 12 on the shunt sources and run body there."""
    lines = []
    for code in CODES:
        lines += [f"alter vshunt{k} dc={0 if k < code else '$high'}" for k in range(12)]
        lines += [line.replace("{code}", str(code)) for line in body]
    return lines


def run(name, lines, temperature):
    folder = iip3bench.simulate(name, "\n".join([f"* model bench, {name}", *lines, ".end"]) + "\n", temperature, cosim=False)
    return folder


def figures(folder, names, file="figures.txt"):
    return records.read_figures(folder / file, names)


def complex_of(found, name):
    return complex(found[f"{name}_re"], found[f"{name}_im"])


def echo_complex(name, expression):
    return [f"let {name} = {expression}", f"let {name}_re = real({name})", f"let {name}_im = imag({name})",
            f'echo "{name}_re $&{name}_re" >> figures.txt', f'echo "{name}_im $&{name}_im" >> figures.txt']


def echo(name):
    return [f'echo "{name} $&{name}" >> figures.txt']


# bias block

def bias_block(temperature):
    lines = header() + [
        *die_supply(),
        "ven en vss {vdd}",
        "xdut vdd vss en vdd vdd vdd ibias_input ibias_dmgtr ibias_buffer ibias_detector vaux vcas_aux vcm_main ingavar_bias",

        # receiving diodes as in the bias block's own bench
        "vsense_input ibias_input load_input 0",
        "vsense_dmgtr ibias_dmgtr load_dmgtr 0",
        "vsense_buffer ibias_buffer load_buffer 0",
        "vsense_detector ibias_detector load_detector 0",
        "xload_input load_input load_input vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_buffer load_buffer load_buffer vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_detector load_detector load_detector vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_dmgtr load_dmgtr load_dmgtr vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=34.58 ps=34.58",
        ".control",
        "set num_threads=1",
        "op",
        "let ibias_input = i(vsense_input)",
        "let ibias_dmgtr = i(vsense_dmgtr)",
        "let ibias_buffer = i(vsense_buffer)",
        "let ibias_detector = i(vsense_detector)",
        "let vaux = v(vaux)",
        "let vcas_aux = v(vcas_aux)",
        "let vcm_main = v(vcm_main)",
        *[line for name in ("ibias_input", "ibias_dmgtr", "ibias_buffer", "ibias_detector", "vaux", "vcas_aux", "vcm_main")
          for line in echo(name)],
        ".endc",
    ]
    names = ["ibias_input", "ibias_dmgtr", "ibias_buffer", "ibias_detector", "vaux", "vcas_aux", "vcm_main"]
    return figures(run("bias", lines, temperature), names)


def ideal_bias(bias, blocks):
    """Ideal bias for the listed blocks, at the bias block's figures; an unused current source would float."""
    lines = [f"i{block} vdd ibias_{block} {bias['ibias_' + block]:.6g}" for block in blocks]
    if "dmgtr" in blocks:
        lines += [f"v{name} {name} vss {bias[name]:.6g}" for name in ("vaux", "vcas_aux", "vcm_main")]
    return lines


SHUNT_PINS = " ".join(f"shunt_n{k}" for k in range(12))


def loads_after_input():
    """The DMGTR stage and everything after it, as the input stage's load; the detector is off."""
    return [
        f"xdmgtr vdd vss in_p in_n mid_p mid_n vaux vcas_aux vcm_main ibias_dmgtr {SHUNT_PINS} ingavar_dmgtr",
        *loads_after_dmgtr(),
    ]


def loads_after_dmgtr():
    return [
        "xbuffer vdd vss mid_p mid_n out_p out_n ibias_buffer en ingavar_buffer",
        "cmixer_p out_p vss 1p",
        "cmixer_n out_n vss 1p",
        "xdetector vdd vss out_p out_n det det_en ibias_detector ingavar_detector",
        "vdet_en det_en vss 0",
        "cpad_det det vss 0.3p",
        "cdet det 0 2p",
        "rdet det 0 1meg",
    ]


# input stage, driven from the 50 ohm port, loaded by the DMGTR stage at each code

def input_block(bias, temperature):
    setup = header() + [
        *die_supply(),
        "ven en vss {vdd}",
        *ideal_bias(bias, ["input", "dmgtr", "buffer", "detector"]),
        "rsource rf_src rf_pad 50",
        "ccouple rf_pad rf_lead 100p",
        "xpackage_rf rf_lead rf_in vss package_rf",
        "xinput vdd vss rf_in in_p in_n ibias_input en ingavar_input",
        *shunt_sources(0, "vss"),
        *loads_after_input(),
    ]
    small = setup + [
        "vsource rf_src 0 dc 0 ac 1",
        # KLU breaks .noise
        ".options sparse",
        ".control",
        "set num_threads=1",
        "op",
        "let in_dc = v(in_p)",
        "let out_dc = v(out_p)",
        *echo("in_dc"), *echo("out_dc"),
        "let high = v(vdd)",
        'set high = "$&high"',
        *code_steps([f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                     *echo_complex("input{code}", "(v(in_p) - v(in_n)) / v(rf_in)")]),
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        *echo_complex("port", "v(rf_in) / v(rf_src)"),
        *echo_complex("admittance", "-i(vsource) / v(rf_in)"),
        # the spectrum's plot is left current, under a name that depends on the runs before it
        f"noise v(in_p, in_n) vsource lin 1 {FREQUENCY} {FREQUENCY} 1",
        "let total = onoise_spectrum",
        "let source = onoise_rsource",
        *echo("total"), *echo("source"),
        ".endc",
    ]
    names = ["in_dc", "out_dc", "total", "source"] + [f"{name}_{part}" for name in
                                                      ["port", "admittance"] + [f"input{code}" for code in CODES]
                                                      for part in ("re", "im")]
    found = figures(run("input", small, temperature), names)

    # two tones as in the iip3 bench, IM3 read at the stage's output, amplitudes at rf_in
    emf = iip3bench.tone_emf(TONE_DBM)
    tones = setup + [
        f"vsource rf_src tone_mid 0 sin(0 {emf:.6g} 430e6)",
        f"vsource_high tone_mid 0 0 sin(0 {emf:.6g} 440e6)",
        ".control",
        "set num_threads=1",
        "save in_p in_n",
        "tran 15p 200n 0 15p",
        "let output = v(in_p) - v(in_n)",
        "set wr_singlescale",
        "set numdgt=16",
        "wrdata record.txt output",
        ".endc",
    ]
    time, value = records.read_waveform(run("input_tones", tones, temperature) / "record.txt")
    tone_at_pin = emf * abs(complex_of(found, "port"))
    found["iip3_amplitude"] = 10 ** (linearity.iip3_dbm(time, value, 20 * math.log10(tone_at_pin)) / 20)
    return found


# DMGTR stage with the buffer, driven by an ideal differential source at the input stage's level

def dmgtr_block(bias, in_dc, input_amplitude, temperature):
    setup = header() + [
        *die_supply(),
        "ven en vss {vdd}",
        *ideal_bias(bias, ["dmgtr", "buffer", "detector"]),
        *shunt_sources(0, "vss"),
        f"xdmgtr vdd vss in_p in_n mid_p mid_n vaux vcas_aux vcm_main ibias_dmgtr {SHUNT_PINS} ingavar_dmgtr",
        *loads_after_dmgtr(),
    ]
    small = setup + [
        f"vdrive_p in_p vss dc {in_dc:.6g} ac 0.5",
        f"vdrive_n in_n vss dc {in_dc:.6g} ac 0.5 180",
        ".options sparse",
        ".control",
        "set num_threads=1",
        "op",
        "let out_dc = v(out_p)",
        *echo("out_dc"),
        "let high = v(vdd)",
        'set high = "$&high"',
        *code_steps([f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                     *echo_complex("dmgtr{code}", "(v(mid_p) - v(mid_n)) / (v(in_p) - v(in_n))"),
                     *echo_complex("buffer{code}", "(v(out_p) - v(out_n)) / (v(mid_p) - v(mid_n))")]),

        # output noise at code 12, where the loop leaves the shunt sources, and at code 0
        f"noise v(out_p, out_n) vdrive_p lin 1 {FREQUENCY} {FREQUENCY} 1",
        "let total12 = onoise_spectrum",
        *echo("total12"),
        *[f"alter vshunt{k} dc=$high" for k in range(12)],
        f"noise v(out_p, out_n) vdrive_p lin 1 {FREQUENCY} {FREQUENCY} 1",
        "let total = onoise_spectrum",
        *echo("total"),
        ".endc",
    ]
    names = ["out_dc", "total", "total12"] + [f"{name}{code}_{part}" for name in ("dmgtr", "buffer") for code in CODES
                                   for part in ("re", "im")]
    found = figures(run("dmgtr", small, temperature), names)

    half = input_amplitude / 2
    tones = setup + [
        f"vdrive_p in_p tone_p 0 sin(0 {half:.6g} 430e6)",
        f"vdrive_p_high tone_p vss {in_dc:.6g} sin(0 {half:.6g} 440e6)",
        f"vdrive_n in_n tone_n 0 sin(0 {-half:.6g} 430e6)",
        f"vdrive_n_high tone_n vss {in_dc:.6g} sin(0 {-half:.6g} 440e6)",
        ".control",
        "set num_threads=1",
        "save out_p out_n",
        "tran 15p 200n 0 15p",
        "let output = v(out_p) - v(out_n)",
        "set wr_singlescale",
        "set numdgt=16",
        "wrdata record.txt output",
        ".endc",
    ]
    time, value = records.read_waveform(run("dmgtr_tones", tones, temperature) / "record.txt")
    found["iip3_amplitude"] = 10 ** (linearity.iip3_dbm(time, value, 20 * math.log10(input_amplitude)) / 20)
    return found


# detector, driven by an ideal differential tone at the buffer's output level

def detector_block(bias, out_dc, temperature):
    small, large = DETECTOR_LEVELS
    lines = header() + [
        *die_supply(),
        *ideal_bias(bias, ["detector"]),
        "vcommon common vss " + f"{out_dc:.6g}",
        # the amplitude steps from nothing to the small and then the large level
        f"venvelope envelope 0 pwl(0 0 300n 0 300.2n {small} 600n {small} 600.2n {large})",
        f"bplus out_p common v = v(envelope) / 2 * sin(2 * pi * {FREQUENCY} * time)",
        f"bminus out_n common v = -v(envelope) / 2 * sin(2 * pi * {FREQUENCY} * time)",
        "vdet_en det_en vss {vdd}",
        "xdetector vdd vss out_p out_n det det_en ibias_detector ingavar_detector",
        "cpad_det det vss 0.3p",
        "cdet det 0 2p",
        "rdet det 0 1meg",
        ".control",
        "set num_threads=1",
        "save det",
        "tran 50p 900n 0 50p",
        "set wr_singlescale",
        "set numdgt=16",
        "wrdata record.txt det",
        ".endc",
    ]
    time, det = records.read_waveform(run("detector", lines, temperature) / "record.txt")
    return detector_figures(time, det)


def detector_figures(time, det, levels=DETECTOR_LEVELS, steps=(300.2e-9, 600.2e-9)):
    """V0, K and the pole from det stepped from no tone to the small and then the large level."""
    small, large = levels
    quiet = window_mean(time, det, steps[0] - 100.2e-9, steps[0] - 0.2e-9)
    reading_small = window_mean(time, det, steps[1] - 100.2e-9, steps[1] - 0.2e-9)
    reading_large = window_mean(time, det, time[-1] - 100e-9, time[-1])
    gain = (reading_large - reading_small) / (large**2 - small**2)

    # one pole: the step from nothing to the small level reaches 63 % of its rise in one time constant
    after = time >= steps[0]
    crossing = np.flatnonzero(after & (det >= quiet + (1 - math.exp(-1)) * (reading_small - quiet)))
    if gain <= 0 or reading_small <= quiet or len(crossing) == 0:
        raise RuntimeError("the detector's reading does not rise with amplitude")
    tau = time[crossing[0]] - steps[0]
    return {"det_v0": quiet, "det_k": gain, "det_pole": 1 / (2 * math.pi * tau)}


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise records.RecordError(f"the record covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.3g} to {stop:.3g} s")
    if np.count_nonzero(inside) < 10:
        raise records.RecordError(f"too few points between {start:.3g} and {stop:.3g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# parameters

def parameters(stage, dmgtr, detector):
    gains = {code: complex_of(stage, f"input{code}") * complex_of(dmgtr, f"dmgtr{code}") * complex_of(dmgtr, f"buffer{code}")
             for code in CODES}
    admittance = complex_of(stage, "admittance")
    input_gain = abs(complex_of(stage, "input0"))

    # third-order products of the two stages add in amplitude, referred to rf_in
    inverse_square = 1 / stage["iip3_amplitude"]**2 + input_gain**2 / dmgtr["iip3_amplitude"]**2
    a3 = -4 / 3 * inverse_square

    # the input stage's own noise at rf_in
    stage_noise = max(stage["total"]**2 - stage["source"]**2, 0.0) / input_gain**2

    # the later stages' output noise at codes 0 and 12 splits into a part that follows their gain and one that does not
    first = abs(complex_of(dmgtr, "dmgtr0") * complex_of(dmgtr, "buffer0"))**2
    last = abs(complex_of(dmgtr, "dmgtr12") * complex_of(dmgtr, "buffer12"))**2
    following = max((dmgtr["total"]**2 - dmgtr["total12"]**2) / (first - last), 0.0)
    fixed = max(dmgtr["total12"]**2 - last * following, 0.0)

    values = {
        "rin": 1 / admittance.real,
        "cin": admittance.imag / (2 * math.pi * FREQUENCY),
        "a3": a3,
        "noise_density": math.sqrt(stage_noise + following / input_gain**2),
        "output_noise_density": math.sqrt(fixed),
        "output_level": dmgtr["out_dc"],
        **detector,
    }
    for code, gain in gains.items():
        values[f"gain{code}_db"] = 20 * math.log10(abs(gain))
        values[f"phase{code}_deg"] = math.degrees(np.angle(gain))
    return values


# the model's source, mixer and tester loads, as on the chain's board
MODEL_BOARD = [
    "rsource rf_src rf_pad 50",
    "ccouple rf_pad rf_in 100p",
    "cmixer_p out_p 0 1p",
    "cmixer_n out_n 0 1p",
    "cdet det 0 2p",
    "rdet det 0 1meg",
]


def model_card(values):
    return ".model ingavar_model ingavar_model\n" + "\n".join(f"+ {name}={value:.6g}" for name, value in values.items())


def model_setup(card):
    return header() + [
        card,
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vdet_en det_en 0 0",
        *shunt_sources(0),
        f"nmodel rf_in out_p out_n det {SHUNT_PINS} det_en en vdd 0 ingavar_model",
        *MODEL_BOARD,
    ]


def model_small_signal(card, temperature):
    lines = model_setup(card) + [
        "vsource rf_src 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "let high = v(vdd)",
        'set high = "$&high"',
        *code_steps([f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                     "let gain{code} = mag((v(out_p) - v(out_n)) / v(rf_in))", *echo("gain{code}")]),
        *[f"alter vshunt{k} dc=$high" for k in range(12)],
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let source_gain = mag(v(out_p) - v(out_n))",
        *echo("source_gain"),
        f"noise v(out_p, out_n) vsource lin 1 {FREQUENCY} {FREQUENCY} 1",
        "let total = onoise_spectrum",
        "let source = onoise_rsource",
        *echo("total"), *echo("source"),
        ".endc",
    ]
    found = figures(run("model_small_signal", lines, temperature), [f"gain{code}" for code in CODES] + ["source_gain", "total", "source"])
    nf_db = noise.noise_figure_db(found["total"], found["source_gain"], found["source"])
    return {code: 20 * math.log10(found[f"gain{code}"]) for code in CODES}, nf_db


def model_iip3(card, temperature):
    emf = iip3bench.tone_emf(TONE_DBM)
    lines = model_setup(card) + [
        f"vsource rf_src tone_mid 0 sin(0 {emf:.6g} 430e6)",
        f"vsource_high tone_mid 0 0 sin(0 {emf:.6g} 440e6)",
        ".control",
        "set num_threads=1",
        "tran 15p 200n 0 15p",
        "let output = v(out_p) - v(out_n)",
        "set wr_singlescale",
        "set numdgt=16",
        "wrdata record.txt output",
        ".endc",
    ]
    time, value = records.read_waveform(run("model_tones", lines, temperature) / "record.txt")
    return linearity.iip3_dbm(time, value, TONE_DBM)


# the chain on transistors, trim held at the code that the search holds at the three corners

def chain_setup(trim, code=0, test_rises=None):
    root, kit = iip3bench.ROOT, os.environ.get("PDK_ROOT", "/opt/pdk")
    pins = f'.include "{root}/benches/static_pins.spice"'
    if test_rises is not None:
        held = "vtest test_drive 0 0"
        text = (root / "benches/static_pins.spice").read_text()
        if held not in text.splitlines():
            raise RuntimeError(f"benches/static_pins.spice no longer holds the line '{held}'")
        pins = text.replace(held, f"vtest test_drive 0 pulse(0 {{vdd}} {test_rises:g} 200p 200p 1 2)")
    return header() + [
        # the cells that signoff supplies come first, so the kit library's copies of them are ignored
        f'.include "{kit}/{KIT_CELLS}"',
        f'.include "{root}/chain/ingavar.spice"',
        f'.include "{root}/build/logic/ingavar_logic_gates.spice"',
        f'.include "{root}/benches/board.spice"',
        pins,
        f".param code={code} trim={trim}",
    ]


def chain_gain(temperature):
    steps = []
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in range(4)]
        steps += [f"alter vgain{bit} dc={'$high' if level else 0}" for bit, level in enumerate(bits)]
        steps += [f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  f"let gain{code} = mag((v(out_p) - v(out_n)) / v(rf_in))", *echo(f"gain{code}")]
    lines = chain_setup(TRIM) + [
        "vsource rf_src 0 dc 0 ac 1",
        "vstrobe strobe_drive 0 0",
        ".control",
        "set num_threads=1",
        "let high = @vsupply[dc]",
        'set high = "$&high"',
        *steps,
        ".endc",
    ]
    found = figures(run("chain_gain", lines, temperature), [f"gain{code}" for code in CODES])
    return {code: 20 * math.log10(found[f"gain{code}"]) for code in CODES}


def chain_detector(temperature):
    """The detector gain in test mode at code 0, from the amplitude at the outputs and det."""
    small, large = (level * iip3bench.tone_emf(TONE_DBM) for level in (0.7, 1.0))
    lines = chain_setup(TRIM, test_rises=1e-9) + [
        # the tone starts once det has settled from vss and steps up a whole number of periods later
        f"vsource rf_src tone_step 0 sin(0 {small:.6g} {FREQUENCY} 1u)",
        f"vsource_step tone_step 0 0 sin(0 {large - small:.6g} {FREQUENCY} {1e-6 + STEP_PERIODS / FREQUENCY:.9g})",
        "vstrobe strobe_drive 0 0",
        ".control",
        "set num_threads=1",
        "save out_p out_n det",
        # steps of 200 ps read the tone's amplitude 1 % low at both levels, so K holds within 0.1 %
        "tran 200p 1.6u",
        "let output = v(out_p) - v(out_n)",
        "set wr_singlescale",
        "set numdgt=16",
        "wrdata record.txt output det",
        ".endc",
    ]
    table = records.read_columns(run("chain_detector", lines, temperature) / "record.txt", 3)
    time, output, det = table[:, 0], table[:, 1], table[:, 2]
    amplitude_small = spectrum.fitted_amplitude(time, output, 1.2e-6, 1.29e-6, FREQUENCY)
    amplitude_large = spectrum.fitted_amplitude(time, output, 1.5e-6, 1.6e-6, FREQUENCY)
    reading_small = window_mean(time, det, 1.24e-6, 1.29e-6)
    reading_large = window_mean(time, det, 1.55e-6, 1.6e-6)
    quiet = window_mean(time, det, 0.9e-6, 1e-6)
    return quiet, (reading_large - reading_small) / (amplitude_large**2 - amplitude_small**2)


def main():
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # parameters from the blocks
    bias = bias_block(temperature)
    stage = input_block(bias, temperature)
    tone_at_pin = iip3bench.tone_emf(TONE_DBM) * abs(complex_of(stage, "port"))
    dmgtr = dmgtr_block(bias, stage["in_dc"], tone_at_pin * abs(complex_of(stage, "input0")), temperature)
    detector = detector_block(bias, dmgtr["out_dc"], temperature)
    values = parameters(stage, dmgtr, detector)
    card = model_card(values)
    (Path(os.environ.get("SIGNOFF_DIR", ".")) / "model_card.spice").write_text(card + "\n")
    print("model parameters, from the block benches at this corner:")
    for name, value in values.items():
        print(f"  {name} {value:.6g}")

    # model against the chain
    model_gain, model_nf = model_small_signal(card, temperature)
    chain = chain_gain(temperature)
    errors = {code: model_gain[code] - chain[code] for code in CODES}
    for code in CODES:
        print(f"code {code}: chain {chain[code]:.3f} dB, model {model_gain[code]:.3f} dB, difference {errors[code]:+.3f} dB")
    print(f"gain_err_db = {max(abs(error) for error in errors.values()):.4f}")

    chain_nf = noisebench.measure("chain_noise", TRIM, temperature)[0]
    print(f"model_nf_db = {model_nf:.4f}")
    print(f"chain_nf_db = {chain_nf:.4f}")
    print(f"model_iip3_dbm = {model_iip3(card, temperature):.4f}")
    print(f"chain_iip3_dbm = {iip3bench.run('chain_tones', iip3bench.deck(TRIM), temperature):.4f}")
    quiet, gain = chain_detector(temperature)
    print(f"model_det_v0 = {values['det_v0']:.4f}")
    print(f"chain_det_v0 = {quiet:.4f}")
    print(f"model_det_k = {values['det_k']:.4f}")
    print(f"chain_det_k = {gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
