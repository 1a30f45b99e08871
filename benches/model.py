import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from embis import model  # noqa: E402
from embis.bridge import read_cdac  # noqa: E402
from embis.linearity import rollover_dnl  # noqa: E402
from embis.ngspice import kit_cells, mim_fit, run, without_includes  # noqa: E402
from embis.readout import log_values, read_dac_codes  # noqa: E402
from embis.spectrum import coherent_sine, sine_figures  # noqa: E402

FAILED = {"enob_bits": 0.0, "sfdr_db": 0.0, "dnl_agreement_lsb": 99.0, "comp_noise_estimate_uv": 99999.0}
SEED = 1
POINTS = 4096
CYCLES = 401  # prime, so every sample meets a new phase
BACKOFF_DB = 0.5
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# COMPARATOR FRONT END
# The StrongARM is held in reset (clk low), so the preamplifier sees the input
# pair's gates as its load. The band starts at 1 kHz because slower noise
# stays nearly constant through the 1 us of a conversion and acts as offset.
NOISE_DECK = """\
Comparator front end: .noise of the preamplifier into the StrongARM input
.include {header}
.include {netlist}
{comparator}

.param vcm=0.45
vdda vdda 0 {{vdd}}
vinsrc inp 0 dc {{vcm}} ac 1
vinn inn 0 dc {{vcm}}
vclk clk 0 0
xbias pbias vdda 0 bias
xcomp inp inn clk q q_b pbias vdda 0 comparator

.control
set num_threads=1
ac lin 1 1k 1k
let comp_gain = mag(v(xcomp.pp) - v(xcomp.pn))
print comp_gain
ac lin 1 1meg 1meg
let comp_input_ff = abs(imag(i(vinsrc)))/(2*pi*1e6)*1e15
print comp_input_ff
noise v(xcomp.pp, xcomp.pn) vinsrc dec 20 1k 100g
let preamp_onoise_v2 = onoise_total^2
print preamp_onoise_v2
.endc
.end
"""


def comparator_noise(folder, header, netlist):
    """(rms input-referred noise in V, low-frequency gain, input capacitance in fF)."""
    deck = NOISE_DECK.format(header=header, netlist=netlist,
                             comparator=without_includes(ROOT / "spice" / "comparator.spice"))
    values = log_values(run(folder, "noise", deck))
    for name in ("comp_gain", "comp_input_ff", "preamp_onoise_v2"):
        if name not in values:
            raise RuntimeError(f"{name} is missing from the noise log")
    return front_end_noise(values["preamp_onoise_v2"], values["comp_gain"]), values["comp_gain"], values["comp_input_ff"]


def front_end_noise(output_v2, gain):
    """Input-referred rms of a front end from its integrated output noise and its gain."""
    if not output_v2 > 0 or not np.isfinite(output_v2):
        raise ValueError(f"integrated output noise {output_v2} V^2 is not a positive number")
    # Below a gain of one the StrongARM's own noise, which .noise cannot see,
    # adds to this figure, so it is then a lower bound.
    if not 0 < gain < 1e4:
        raise ValueError(f"front-end gain {gain} is not credible")
    return float(np.sqrt(output_v2) / gain)


# TRANSISTOR DAC
def dac_deck(header, netlist):
    """The dac bench's deck with the extracted array and the schematic decoders."""
    cells = "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'bpdecode.spice'}",
        without_includes(ROOT / "spice" / "dac_side.spice"),
        kit_cells(KIT_CELLS, ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"]),
    ])
    text = (ROOT / "benches" / "dac.sp").read_text()
    for old, new in ((".include ../spice/dac_side.spice", cells),
                     (".include dac_codes.inc", f".include {ROOT / 'benches' / 'dac_codes.inc'}")):
        if old not in text:
            raise RuntimeError(f"benches/dac.sp has no line '{old}'")
        text = text.replace(old, new)
    return text


def transistor_rollover(folder, header, netlist):
    run(folder, "dac", dac_deck(header, netlist))
    topp, topn = read_dac_codes(folder / "dac_codes.txt")
    return rollover_dnl({code: topp[code] - topn[code] for code in topp})


# FIGURES
def agreement(model_dnl, transistor_dnl):
    """Worst absolute difference of two lists of rollover DNL and the rollover where it falls (1 to 31)."""
    model_dnl = np.asarray(model_dnl, dtype=float)
    transistor_dnl = np.asarray(transistor_dnl, dtype=float)
    if model_dnl.shape != (31,) or transistor_dnl.shape != (31,):
        raise ValueError("31 rollovers are needed on each side")
    if not (np.all(np.isfinite(model_dnl)) and np.all(np.isfinite(transistor_dnl))):
        raise ValueError("a rollover DNL is not finite")
    difference = np.abs(model_dnl - transistor_dnl)
    worst = int(np.argmax(difference))
    return float(difference[worst]), worst + 1


def sine_codes(converter_model, seed=SEED):
    """Codes of the coherent sine record, with noise."""
    amplitude = converter_model.vref * 10 ** (-BACKOFF_DB / 20)
    return converter_model.convert(coherent_sine(POINTS, CYCLES, amplitude, phase=0.1),
                                   rng=np.random.default_rng(seed))


def sine_test(converter_model, seed=SEED):
    return sine_figures(sine_codes(converter_model, seed), CYCLES)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        if not header.is_file():
            raise FileNotFoundError(f"no header at {header}")
        array = read_cdac(netlist)

        mim = mim_fit(folder, header, array.shapes())
        noise, gain, input_ff = comparator_noise(folder, header, netlist)
        side = model.from_netlist(array, mim, comparator_ff=input_ff)
        converter_model = model.converter(side, comparator_noise=noise, temperature=temperature)

        model_dnl = model.rollover(converter_model)
        transistor_dnl = transistor_rollover(folder, header, netlist)
        difference, where = agreement(model_dnl, transistor_dnl)
        gain_error, offset, dnl, inl = model.static_figures(converter_model)
        sinad, enob, sfdr = sine_test(converter_model)
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        for name, value in FAILED.items():
            print(f"{name} = {value}")
        return 1

    (folder / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature": temperature,
        "comparator_noise_v": noise, "array": asdict(side),
        "mim": {"area": mim.area, "edge": mim.edge, "offset": mim.offset},
        "model_rollover_dnl": list(model_dnl), "transistor_rollover_dnl": list(transistor_dnl),
    }, indent=1))

    print(f"enob_bits = {enob:.3f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"sinad_db = {sinad:.2f}")
    print(f"dnl_agreement_lsb = {difference:.4f}")
    print(f"agreement_worst_rollover = {where}")
    print(f"model_rollover_dnl_lsb = {np.max(np.abs(model_dnl)):.4f}")
    print(f"transistor_rollover_dnl_lsb = {np.max(np.abs(transistor_dnl)):.4f}")
    print(f"model_dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"model_inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"comp_noise_estimate_uv = {noise * 1e6:.2f}")
    print(f"comp_gain = {gain:.3f}")
    print(f"comp_input_ff = {input_ff:.2f}")
    print(f"top_ktc_uv = {converter_model.top_noise() * 1e6:.2f}")
    print(f"c0_ff = {side.c0:.4f}")
    print(f"chi_m = {side.chi_m:.6f}")
    print(f"chi_l = {side.chi_l:.6f}")
    print(f"cb_ff = {side.cb:.4f}")
    print(f"cpl_ff = {side.cpl:.4f}")
    print(f"c_top_ff = {side.c_top():.2f}")
    print("comparator noise is a .noise estimate of the preamplifier into the StrongARM input, "
          "not a periodic noise analysis, and leaves out the StrongARM's own regeneration")
    return 0


if __name__ == "__main__":
    sys.exit(main())
