"""Block runs at the corner, the error and noise model fitted to them, and the
model's agreement with the transistors. With the argument thd it prints the
THD agreement alone, so that the noise and Z_vg rows run without the two
long transient runs."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from bench import decks
from elastic_ohm import model

VIN_DC = 1.0          # the noise, zvg and thd rows' input
VIN_PP = 1.0
RAMP = (0.4, 1.6, 100e-6)
THD_FREQUENCIES = (1e6, 10e6)
FINGERS = model.SINK_FINGERS

CLOSED = """Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd vg vg elastic_ohm_vgs
Iinject 0 vg dc 0 ac 1"""

# The inductor closes the loop for the operating point and opens it for ac
# and noise, while the capacitor carries the test source onto the sense pin.
OPEN = """Xdut vdd 0 vin vref ibias out trim0 trim1 trim2 trim3 trim4 pd vg vgs elastic_ohm_vgs
Lbreak vg vgs 1e6
Cbreak vgs vtest 1e3
Vtest vtest 0 dc 0 ac 1
Iinject 0 vg dc 0 ac 0"""


def columns(path, count):
    """Numeric columns of a wrdata file written with one scale and vector names."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise decks.SimulationError(f"cannot read {path.name}: {error}") from None
    if rows.shape[1] != count or len(rows) < 3:
        raise decks.SimulationError(f"{path.name}: expected {count} columns and several rows, found {rows.shape}")
    return rows.T


def closed_loop(code):
    """Operating point, DC sweep, Z_vg, output and sink-gate noise of the closed loop."""
    start, stop, stop_s = RAMP
    control = f"""
{decks.set_code(model.CODE_MAX)}
{decks.dc_readings("full", (0.6, 1.0))}
{decks.set_code(code)}
set wr_singlescale
set wr_vecnames
alter vinput dc = {VIN_DC}
op
{decks.reading("vg", "v(vg)")}
{decks.reading("nsink", "v(xdut.nsink)")}
{decks.reading("iout", "i(vsense)")}

alter vinput dc = {VIN_DC}
alter @vinput[acmag] = 0
ac dec 20 1e5 2e8
let z_re = real(v(vg))
let z_im = imag(v(vg))
wrdata {decks.folder() / 'zvg.txt'} z_re z_im

alter @vinput[acmag] = 1
noise v(iout) vinput dec 10 1e3 1e8
setplot previous
wrdata {decks.folder() / 'output_noise.txt'} onoise_spectrum
noise v(xdut.nsink) vinput dec 10 1e3 1e8
setplot previous
wrdata {decks.folder() / 'nsink_noise.txt'} onoise_spectrum

* A slow ramp stands in for a DC sweep, which needs gmin stepping at every
* point with this netlist. Its capacitive currents are nA against the mA signal.
option method=gear
tran {stop_s / 200:g} {stop_s:g}
let vgs_cg = v(xdut.xc.v3) - v(vg)
let iin = -i(vinput)
let iout = i(vsense)
wrdata {decks.folder() / 'dc_sweep.txt'} v(vin) v(vg) vgs_cg iin iout
"""
    text = decks.deck("model: closed loop at the trimmed code", control, source=f"dc {VIN_DC} ac 1 pwl(0 {start} {stop_s:g} {stop})", circuit=CLOSED)
    return decks.run(text, "closed",
                     ["vg", "nsink", "iout", "full_vin0", "full_iout0", "full_vin1", "full_iout1"])


def open_loop(code):
    """Loop gain, open-loop impedance at vg and the amplifier's input noise."""
    control = f"""
{decks.set_code(code)}
set wr_singlescale
set wr_vecnames
alter vinput dc = {VIN_DC}
ac dec 50 1e3 2e10
let loop_gain = -v(vg) / v(vgs)
let t_re = real(loop_gain)
let t_im = imag(loop_gain)
wrdata {decks.folder() / 'loop.txt'} t_re t_im

alter @vtest[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1e3 1e8
let z_re = real(v(vg))
let z_im = imag(v(vg))
wrdata {decks.folder() / 'zopen.txt'} z_re z_im

alter @vtest[acmag] = 1
alter @iinject[acmag] = 0
noise v(xdut.xc.v3) vtest dec 10 1e3 1e8
setplot previous
wrdata {decks.folder() / 'amplifier_noise.txt'} inoise_spectrum
{decks.reading("done", "1")}
"""
    return decks.run(decks.deck("model: loop broken at the sense pin", control, circuit=OPEN), "open", ["done"])


def sink_finger(vg, nsink, unit_ratio):
    """One sink finger at the sink's bias, with and without its share of the degeneration."""
    # Finger A repeats a sink finger with four 10 kOhm units in series, its share
    # of the 35 parallel units. Finger B has its source held at A's source
    # voltage, so that its drain noise is the channel alone.
    nodes = ["sa", "sa1", "sa2", "sa3", "0"]
    units = "\n".join(f"XRA{k} {nodes[k]} {nodes[k + 1]} 0 sky130_fd_pr__res_high_po_1p41 l=42.21" for k in range(4))
    circuit = f"""Vgate gate 0 dc {nsink} ac 1
Vdrain drain 0 dc {vg}
Vda drain da 0
Vdb drain db 0
Ha ha 0 Vda 1
Hb hb 0 Vdb 1
XA da gate sa 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
{units}
XB db gate sb 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsb sb 0 dc 0"""
    device = "@m.xb.msky130_fd_pr__nfet_01v8_lvt"
    control = f"""
set wr_singlescale
set wr_vecnames
op
let source = v(sa)
alter vsb dc = $&source
op
{decks.reading("source_v", "v(sb)")}
{decks.reading("id_a", "i(vda)")}
{decks.reading("id_b", "i(vdb)")}
{decks.reading("gm", device + "[gm]")}
{decks.reading("gmb", device + "[gmbs]")}
{decks.reading("gds", device + "[gds]")}
noise v(hb) vgate dec 10 1e3 1e8
setplot previous
wrdata {decks.folder() / 'finger_channel_noise.txt'} onoise_spectrum
noise v(ha) vgate dec 10 1e3 1e8
setplot previous
wrdata {decks.folder() / 'finger_noise.txt'} onoise_spectrum
"""
    title = "model: one sink finger at the sink's bias"
    text = "\n".join([title, f".include {decks.setting('SIGNOFF_HEADER')}", circuit, ".control",
                      "set num_threads=1", control.strip(), ".endc", ".end", ""])
    values = decks.run(text, "finger", ["source_v", "id_a", "id_b", "gm", "gmb", "gds"])
    values["unit_ratio"] = unit_ratio
    return values


def distortion(code, fin):
    """Output current harmonics of a 1.0 Vpp sine on 1.0 V at the trimmed code."""
    period = 1 / fin
    control = "\n".join([
        decks.set_code(code),
        "set fourgridsize = 4096",
        "option method=gear",
        f"tran {period / 1000:g} {3 * period:g} {1.5 * period:g} {period / 1000:g}",
        f"fourier {fin:g} v(iout)",
        "let current = fourier11[1]",
        decks.reading("fundamental", "current[1]"),
        decks.reading("hd2", "current[2]"),
        decks.reading("hd3", "current[3]"),
        decks.reading("thd_percent", "thd11"),
    ])
    source = f"dc {VIN_DC} sin({VIN_DC} {VIN_PP / 2} {fin})"
    name = f"thd_{fin / 1e6:g}mhz"
    return decks.run(decks.deck(f"model: transistor THD at {fin / 1e6:g} MHz", control, source), name,
                     ["fundamental", "hd2", "hd3", "thd_percent"])


def main(thd=False):
    folder = decks.folder()
    celsius = decks.corner_temperature()
    code, tester = decks.trimmed_code("model", readings=True)
    g0 = decks.conductance(tester, "tester")
    unit_ratio = model.unit_ratio(g0)

    # BLOCK RUNS
    operating = closed_loop(code)
    open_loop(code)
    finger = sink_finger(operating["vg"], operating["nsink"], unit_ratio)
    harmonics = {fin: distortion(code, fin) for fin in THD_FREQUENCIES} if thd else {}

    # FIT
    runs = model.BlockRuns(
        celsius=celsius,
        code=code,
        unit_ratio=unit_ratio,
        sweep=columns(folder / "dc_sweep.txt", 6),
        loop=columns(folder / "loop.txt", 3),
        z_open=columns(folder / "zopen.txt", 3),
        amplifier_noise=columns(folder / "amplifier_noise.txt", 2),
        nsink_noise=columns(folder / "nsink_noise.txt", 2),
        finger=finger,
        finger_channel_noise=columns(folder / "finger_channel_noise.txt", 2),
        switch_loss=model.switch_loss(g0, decks.conductance(operating, "full")),
    )
    try:
        parameters = model.fit(runs)
    except model.FitError as error:
        raise decks.SimulationError(f"model fit: {error}") from None
    (folder / "model_parameters.json").write_text(json.dumps(parameters.as_dict(), indent=1) + "\n")
    print(f"code = {code}")

    # THD AGREEMENT
    if thd:
        for fin, values in harmonics.items():
            label = f"{fin / 1e6:g}mhz"
            measured = 20 * math.log10(values["thd_percent"] / 100)
            predicted = model.thd_db(parameters, fin, VIN_PP)
            print(f"model_thd_{label}_db = {predicted:.3f}")
            print(f"transistor_thd_{label}_db = {measured:.3f}")
            print(f"thd_{label}_agreement_db = {abs(predicted - measured):.3f}")
        return

    # AGREEMENT WITH THE TRANSISTORS
    frequency, output_noise = columns(folder / "output_noise.txt", 2)
    transistor_noise = np.interp(math.log10(1e6), np.log10(frequency), output_noise) / model.GM_NOMINAL_S
    model_noise = model.input_noise(parameters, 1e6)
    terms = model.noise_terms(parameters, 1e6)

    frequency, z_re, z_im = columns(folder / "zvg.txt", 3)
    transistor_zvg = abs(np.interp(6.0, np.log10(frequency), z_re) + 1j * np.interp(6.0, np.log10(frequency), z_im))
    model_zvg = abs(model.zvg(parameters, 1e6))

    for name, value in parameters.summary().items():
        print(f"fit_{name} = {value:.6g}")
    for name, value in terms.items():
        print(f"model_{name}_nv = {math.sqrt(value) / model.GM_NOMINAL_S * 1e9:.4f}")
    print(f"model_vn_in_nv = {model_noise * 1e9:.4f}")
    print(f"transistor_vn_in_nv = {transistor_noise * 1e9:.4f}")
    print(f"noise_agreement_db = {model.agreement_db(model_noise, transistor_noise):.4f}")
    print(f"model_zvg_ohm = {model_zvg:.4f}")
    print(f"transistor_zvg_ohm = {transistor_zvg:.4f}")
    print(f"zvg_agreement_db = {model.agreement_db(model_zvg, transistor_zvg):.4f}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["thd"]):
        sys.exit("usage: model.py [thd]")
    decks.command(lambda: main(sys.argv[1:] == ["thd"]), "model")
