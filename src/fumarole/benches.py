"""Own ngspice runs of the OTA."""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from . import cmfb_cell, devices, measure, ota_cell, ota_prediction, simulate

ROOT = Path(__file__).resolve().parents[2]
OTA_BENCH = ROOT / "benches/ota.sp"
OTA_FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg", "vn_10k_nv", "psrr_1k_db", "cmrr_1k_db",
               "cm_gain_db", "cm_sign", "cm_ugf_khz", "cm_pm_deg", "cm_recover_mv")


def bench_deck(bench: Path, corner: simulate.Corner, cells: list[str], options: str = "") -> str:
    """A signoff bench made runnable here: the corner's models and the
    cells' netlists after its title, and any options in place of its own."""
    text = bench.read_text(encoding="utf-8")
    title, rest = text.split("\n", 1)
    if options:
        rest, count = re.subn(r"^\.options .*$", f".options {options}", rest, flags=re.M)
        if count != 1:
            raise simulate.SimulationError(f"{bench}: no single .options line to replace")
    includes = "".join(f".include {Path(c).resolve()}\n" for c in cells)
    return f"{title}\n{simulate.header(corner)}{includes}{rest}"


def cmfb_netlist(folder: Path, description: Path = ROOT / "designs/cmfb.json") -> Path:
    """The cmfb cell's netlist from its description, written into folder."""
    path = Path(folder) / "cmfb.spice"
    cmfb_cell.netlist_file(description, path, ROOT)
    return path


def run_ota_bench(netlist: Path, corner: simulate.Corner, folder: Path,
                  options: str = "", cmfb: Path | None = None) -> dict[str, float]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cmfb = cmfb or cmfb_netlist(folder)
    deck = bench_deck(OTA_BENCH, corner, [netlist, cmfb], options)
    return simulate.figures(simulate.run(deck, folder, "ota"), OTA_FIGURES)


# ---- settling measure ------------------------------------------------------

def settling_time(times: list[float], values: list[float], start: float, accuracy: float) -> float:
    """Time from start until the waveform stays within accuracy times its
    step of its last value; the step is taken from the value at start."""
    if len(times) != len(values) or len(times) < 3:
        raise simulate.SimulationError("settling: waveform too short or ragged")
    if not (times[0] <= start < times[-1]):
        raise simulate.SimulationError(f"settling: start {start} outside the waveform")
    try:
        settle = measure.settling_time(np.asarray(times, dtype=float), np.asarray(values, dtype=float),
                                       start, times[-1], accuracy)
    except measure.MeasureError:
        raise simulate.SimulationError("settling: the waveform makes no step") from None
    if not math.isfinite(settle):
        raise simulate.SimulationError("settling: the waveform makes no step")

    # ask for a settled stretch of at least a twentieth of the window, so
    # that the last sample alone never counts as settled
    if settle > 0.95 * (times[-1] - start):
        raise simulate.SimulationError("settling: not settled by the end of the phase")
    return settle


def read_wrdata(path: Path) -> tuple[list[float], list[float]]:
    """Time and one value from an ngspice wrdata file of one vector."""
    if not path.is_file():
        raise simulate.SimulationError(f"{path}: waveform not written")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        try:
            t, v = float(parts[0]), float(parts[1])
        except (ValueError, IndexError):
            raise simulate.SimulationError(f"{path}:{number}: unparsed line {line!r}") from None
        times.append(t)
        values.append(v)
    return times, values


# ---- agreement runs --------------------------------------------------------

PHASE1_S = 2e-6
GAP_S = 20e-9
EDGE_S = 1e-9
# gain of the ideal common-mode loop in the settling transient, in V/V
CM_GAIN = 0.3


def _clock(name: str, high_from: float, high_to: float, end: float) -> str:
    points = [(0.0, 0.0), (high_from, 0.0), (high_from + EDGE_S, 1.0),
              (high_to, 1.0), (high_to + EDGE_S, 0.0), (end, 0.0)]
    if high_from == 0.0:
        points = [(0.0, 1.0), (high_to, 1.0), (high_to + EDGE_S, 0.0), (end, 0.0)]
    return f"v{name} {name} 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def _network(n: ota_prediction.Need, phase2_start: float, end: float) -> list[str]:
    """The OTA xcl in its switched-capacitor network with ideal switches;
    half a feeds back from outp to inn, half b from outn to inp."""
    lines = [
        ".model ideal sw vt=0.5 vh=0.2 ron=100 roff=1e12",
        _clock("ph1", 0.0, PHASE1_S, end),
        _clock("ph2", phase2_start, end, end + 1e-6),
        # The OTA's own vicm and vcmfb_ref are left open: an ideal vicm at
        # its typical value holds the switches' reference, and ideal loops
        # hold the common mode.
        "vcl_ref cref 0 dc {vicm}",
        "xcl cin_p cin_n coutp coutn cvcmfb cvcmfb_ref cvicm cibias vdda 0 DUT",
        "icl_bias vdda cibias dc {ibias}",
        # a stiff ideal loop finds the operating point; the transient runs a
        # soft one from there, since the stiff one rings in the time domain
        ".param cmzero=0.5 cmgain=100",
        "bcl_cm cvcmfb 0 v = {cmzero} + {cmgain} * ((v(coutp) + v(coutn)) / 2 - {vcm})",
        f"ccl_loadp coutp 0 {n.cl_f + n.extra_load_f:g}",
        f"ccl_loadn coutn 0 {n.cl_f + n.extra_load_f:g}",
    ]
    halves = (("a", "coutp", "cin_n", 1), ("b", "coutn", "cin_p", -1))
    if n.network == "cds":
        # phase 1: CFB on the input, CH to vicm, X held; phase 2: CFB and CH on X
        step = n.step_v / 2 * n.cfb_f / n.cs_f
        for h, out, inp, sign in halves:
            drive = f"v{h}_drive {h}_drv 0 pwl(0 0 {phase2_start:.6g} 0 {phase2_start + EDGE_S:.6g} {sign * step:g})"
            lines += [
                f"c{h}_fb {out} {h}_fb {n.cfb_f:g}",
                f"c{h}_hold {inp} {h}_h {n.ch_f:g}",
                f"c{h}_beam {h}_x 0 {n.cp_f:g}",
                f"c{h}_sense {h}_x {h}_drv {n.cs_f:g}",
                drive,
                f"s{h}1 {h}_fb {inp} ph1 0 ideal",
                f"s{h}2 {h}_h cref ph1 0 ideal",
                f"s{h}3 {h}_x cref ph1 0 ideal",
                f"s{h}4 {h}_fb {h}_x ph2 0 ideal",
                f"s{h}5 {h}_h {h}_x ph2 0 ideal",
                # keep the floating input defined at DC only
                f"r{h}_dc {inp} cref 1e13",
            ]
    else:
        # phase 1: Cs samples vin against vicm; phase 2: Cs moves to the input
        for h, out, inp, sign in halves:
            vin = n.step_v / 2 * n.cfb_f / n.cs_f
            lines += [
                f"c{h}_int {out} {inp} {n.cfb_f:g}",
                f"c{h}_par {inp} 0 {n.cp_f:g}",
                f"c{h}_samp {h}_s1 {h}_s2 {n.cs_f:g}",
                f"v{h}_in {h}_vin cref dc {sign * vin:g}",
                f"s{h}1 {h}_s1 {h}_vin ph1 0 ideal",
                f"s{h}2 {h}_s2 cref ph1 0 ideal",
                f"s{h}3 {h}_s1 cref ph2 0 ideal",
                f"s{h}4 {h}_s2 {inp} ph2 0 ideal",
                f"r{h}_dc {inp} cref 1e13",
            ]
    return lines


def nodesets(op: ota_prediction.Operating, instance: str, ports: dict[str, str]) -> str:
    """Start ngspice's operating point at the engine's: the replica and vicm
    leave it more than one solution to wander to.  ports names the nets on
    the instance's outp, outn, vicm and vcmfb_ref."""
    v = op.voltages
    inner = {"tail": v["tail"], "d1p": v["d1"], "d1n": v["d1"], "vbn": v["vbn"],
             "replica_drain": v["replica_drain"]}
    outer = {"outp": v["out"], "outn": v["out"], "vicm": op.vicm, "vcmfb_ref": op.vcmfb_ref}
    lines = [f"v({instance}.{node})={value:.4f}" for node, value in inner.items()]
    lines += [f"v({ports[port]})={value:.4f}" for port, value in outer.items()]
    return ".nodeset " + " ".join(lines)


def agreement_deck(d: ota_cell.Description, n: ota_prediction.Need, corner: simulate.Corner,
                   netlist: Path, op: ota_prediction.Operating | None = None,
                   cm_gain: float = CM_GAIN) -> str:
    """One run: operating point, open-loop AC and noise of one instance, and
    the transient of a second instance in its network."""
    pair = d.transistor("pair_p")
    device = devices.DEVICES[pair.kind]
    phase2 = PHASE1_S + GAP_S
    end = phase2 + 3 * n.settle_s
    lines = [
        f"* agreement: {d.cell} at {corner.name}",
        simulate.header(corner).rstrip(),
        f".include {netlist.resolve()}",
        f".param vcm={d.vcm:g} vicm={d.vicm:g} ibias={d.ibias_a:g} cload={d.cload_f:g}",
        "vsup vdda 0 dc {vdd}",
        "ibias vdda ibias dc {ibias}",
        "vid vd 0 dc 0 ac 1",
        "vic vic 0 dc {vicm}",
        "einp inp vic vd 0 0.5",
        "einn inn vic vd 0 -0.5",
        f"xol inp inn outp outn vcmfb vcmfb_ref own_vicm ibias vdda 0 {d.cell}",
        "cloadp outp 0 {cload}",
        "cloadn outn 0 {cload}",
        "bcm vcmfb 0 v = 0.5 + 100 * ((v(outp) + v(outn)) / 2 - {vcm})",
    ]
    lines += [line.replace("DUT", d.cell) for line in _network(n, phase2, end)]
    if op is not None:
        lines += [nodesets(op, "xol", {"outp": "outp", "outn": "outn", "vicm": "own_vicm",
                                       "vcmfb_ref": "vcmfb_ref"}),
                  nodesets(op, "xcl", {"outp": "coutp", "outn": "coutn", "vicm": "cvicm",
                                       "vcmfb_ref": "cvcmfb_ref"})]
    lines += [
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-9",
        ".control",
        "op",
        "let zero = v(cvcmfb)",
        "set zero = $&zero",
        f"let gm = @m.xol.x{pair.name}.m{device}[gm]",
        'echo "input_pair_gm = $&gm"',
        "ac dec 40 1 100meg",
        "let ad_db = db(v(outp) - v(outn))",
        "meas ac ugf when ad_db=0",
        'echo "unity_gain_frequency = $&ugf"',
        "noise v(outp, outn) vid lin 2 10k 11k",
        "setplot previous",
        "let vn = inoise_spectrum[0]",
        'echo "input_noise_10k = $&vn"',
        "alterparam cmzero = $zero",
        f"alterparam cmgain = {cm_gain:g}",
        "reset",
        f"tran 2n {end:.6g}",
        "let vdiff = v(coutp) - v(coutn)",
        "wrdata settle.txt vdiff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def agreement(d: ota_cell.Description, n: ota_prediction.Need, corner: simulate.Corner,
              folder: Path, op: ota_prediction.Operating | None = None,
              cm_gain: float = CM_GAIN) -> dict[str, float]:
    """The four agreement quantities from ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{d.cell}.spice"
    netlist.write_text(ota_cell.spice(d))
    output = simulate.run(agreement_deck(d, n, corner, netlist, op, cm_gain), folder, "agree")
    found = simulate.figures(output, ("input_pair_gm", "unity_gain_frequency", "input_noise_10k"))
    times, values = read_wrdata(folder / "settle.txt")
    phase2 = PHASE1_S + GAP_S
    found["settling_time_0p1pct"] = settling_time(times, values, phase2, n.accuracy)
    return {q: found[q] for q in ota_prediction.QUANTITIES}
