"""Device lookup tables."""

from __future__ import annotations

import argparse
import bisect
import hashlib
import json
import math
import os
import sys
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import simulate

FINGER_W = 2.0
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
LENGTHS = {"nfet": (0.5, 1.0, 2.0, 4.0), "pfet": (0.35, 0.5, 1.0, 2.0, 4.0)}
MIN_W = {"nfet": 0.42}

# bias grid, magnitudes in volts
VGS = tuple(round(0.01 * n, 2) for n in range(151))
VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.375, 0.45, 0.525, 0.6, 0.8, 1.0, 1.25, 1.5)
VSB = (0.0, 0.25, 0.5, 0.75, 1.0)

# Where a finger's transit frequency falls to about 100 kHz, the gate's
# capacitive current into the drain becomes a fair part of the transfer, and
# the noise at this frequency bends too sharply in VSB for the 0.25 V grid
# (7 % off at 40 kHz). Above 1 MHz it interpolates within 1 %.
NOISE_HZ = 1e4

QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "noise")
PARAMETERS = ("id", "gm", "gds", "cgg", "cgd")
LOGARITHMIC = ("id", "gm", "gds", "noise")
FORMAT = 1
HINT = "run `make tables`"


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    l: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    noise: float

    @property
    def gm_id(self) -> float:
        return self.gm / self.id

    def for_width(self, w: float) -> dict[str, float]:
        """Totals of a device of width w um; exact for whole 2 um fingers."""
        if w <= 0 or w < MIN_W.get(self.device, 0.0):
            raise DeviceError(f"{self.device}: width {w:g} um is below the minimum")
        return {"id": self.id * w, "gm": self.gm * w, "gds": self.gds * w,
                "cgg": self.cgg * w, "cgd": self.cgd * w, "noise_psd": self.noise / w}


class Table:
    """One device at one corner: every quantity on the (L, VGS, VDS, VSB) grid."""

    def __init__(self, device: str, corner: str, temp: float, lengths, vgs, vds, vsb,
                 data: dict[str, np.ndarray]):
        self.device = device
        self.corner = corner
        self.temp = temp
        self.lengths = tuple(float(x) for x in lengths)
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.vgs_list = [float(x) for x in self.vgs]

        # keep the decade-spanning quantities as logarithms
        self._values = np.stack([np.log(data[q]) if q in LOGARITHMIC else data[q]
                                 for q in QUANTITIES])

    def at(self, l: float, vgs: float, vds: float, vsb: float = 0.0) -> Point:
        index = self._length(l)
        self._inside("VGS", vgs, self.vgs)
        self._inside("VDS", vds, self.vds)
        self._inside("VSB", vsb, self.vsb)

        # take the VGS rows around the point, reduce VSB and VDS, then VGS
        low, high = _window(self.vgs, vgs)
        block = self._reduce(self._values[:, index, low:high], vds, vsb)
        values = _monotone(self.vgs[low:high], block, vgs)
        return self._point(index, vgs, vds, vsb, values)

    def at_gm_id(self, l: float, gm_id: float, vds: float, vsb: float = 0.0) -> Point:
        index = self._length(l)
        curve = self._curve(index, vds, vsb)
        ratio = np.exp(curve[QUANTITIES.index("gm")] - curve[QUANTITIES.index("id")])

        # solve on the falling branch above the peak of gm/ID
        peak = int(np.argmax(ratio))
        if not ratio[-1] <= gm_id <= ratio[peak]:
            raise DeviceError(
                f"{self.device} at {self.corner}, L {l:g} um, VDS {vds:g} V, VSB {vsb:g} V: "
                f"gm/ID {gm_id:g} /V is outside {ratio[-1]:.3g} to {ratio[peak]:.3g} /V")
        after = peak + int(np.argmax(ratio[peak:] <= gm_id))
        if after == peak:
            return self.at(l, float(self.vgs[peak]), vds, vsb)
        log_gm = Curve(self.vgs_list, curve[QUANTITIES.index("gm")])
        log_id = Curve(self.vgs_list, curve[QUANTITIES.index("id")])
        vgs = brentq(lambda v: math.exp(log_gm(v) - log_id(v)) - gm_id,
                     self.vgs[after - 1], self.vgs[after], xtol=1e-9)
        return self.at(l, vgs, vds, vsb)

    def at_current_density(self, l: float, id_per_um: float, vds: float,
                           vsb: float = 0.0) -> Point:
        index = self._length(l)
        self._inside("VDS", vds, self.vds)
        self._inside("VSB", vsb, self.vsb)
        log_id = self._reduce(self._values[QUANTITIES.index("id"), index], vds, vsb)
        curve = np.exp(log_id)
        if not curve[0] <= id_per_um <= curve[-1]:
            raise DeviceError(
                f"{self.device} at {self.corner}, L {l:g} um, VDS {vds:g} V, VSB {vsb:g} V: "
                f"{id_per_um:g} A/um is outside {curve[0]:.3g} to {curve[-1]:.3g} A/um")

        # bracket the first crossing, then solve in log(ID)
        after = int(np.argmax(curve >= id_per_um))
        if after == 0:
            return self.at(l, float(self.vgs[0]), vds, vsb)
        target = math.log(id_per_um)
        log_id_curve = Curve(self.vgs_list, log_id)
        vgs = brentq(lambda v: log_id_curve(v) - target,
                     self.vgs[after - 1], self.vgs[after], xtol=1e-9)
        return self.at(l, vgs, vds, vsb)

    def _curve(self, index: int, vds: float, vsb: float) -> np.ndarray:
        """All quantities along the VGS grid at one VDS and VSB."""
        self._inside("VDS", vds, self.vds)
        self._inside("VSB", vsb, self.vsb)
        return self._reduce(self._values[:, index], vds, vsb)

    def _reduce(self, block: np.ndarray, vds: float, vsb: float) -> np.ndarray:
        """Quantities of (..., VDS, VSB) rows at one VDS and VSB."""
        # The body effect is smooth, so the cubic through the four VSB points
        # holds gm closer than a monotone cubic, whose slope limit costs up to
        # 1 % between them. VDS keeps the monotone cubic: cgd and gds turn
        # sharply at the saturation edge, where a spline overshoots.
        low, high = _window(self.vds, vds)
        block = block[..., low:high, :] @ _lagrange(self.vsb, vsb)
        return _monotone(self.vds[low:high], block, vds)

    def _length(self, l: float) -> int:
        for index, length in enumerate(self.lengths):
            if abs(length - l) < 1e-9:
                return index
        raise DeviceError(f"{self.device} at {self.corner}: L {l:g} um is not in the table "
                          f"({', '.join(f'{x:g}' for x in self.lengths)} um)")

    def _inside(self, name: str, value: float, axis: np.ndarray) -> None:
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise DeviceError(f"{self.device} at {self.corner}: {name} {value:g} V is outside "
                              f"{axis[0]:g} to {axis[-1]:g} V")

    def _point(self, index: int, vgs: float, vds: float, vsb: float, values) -> Point:
        found = {q: float(math.exp(v) if q in LOGARITHMIC else v)
                 for q, v in zip(QUANTITIES, values)}
        return Point(self.device, self.corner, self.lengths[index], float(vgs), float(vds),
                     float(vsb), **found)


def _window(axis: np.ndarray, value: float) -> tuple[int, int]:
    """Grid points that decide a monotone cubic between the two around value."""
    n = len(axis)
    j = min(max(_interval(axis, value), 0), n - 2)
    return max(j - 1, 0), min(j + 3, n)


def _interval(axis: np.ndarray, value: float) -> int:
    """Index of the last grid point at or below value (-1 below the first)."""
    return int(np.searchsorted(axis, value, side="right")) - 1


def _edge_slope(h0, h1, m0, m1):
    """One-sided three-point slope at an end of the axis, kept monotone."""
    d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    turned = np.sign(d) != np.sign(m0)
    steep = ~turned & (np.sign(m0) != np.sign(m1)) & (np.abs(d) > 3.0 * np.abs(m0))
    return np.where(turned, 0.0, np.where(steep, 3.0 * m0, d))


def _inner_slope(h0, h1, m0, m1):
    """Weighted harmonic mean of the slopes on either side, or flat at a turn."""
    flat = np.sign(m0) * np.sign(m1) <= 0
    w1, w2 = 2 * h1 + h0, h1 + 2 * h0

    # divide flat entries by one, then drop them
    mean = (w1 / np.where(flat, 1.0, m0) + w2 / np.where(flat, 1.0, m1)) / (w1 + w2)
    return np.where(flat, 0.0, 1.0 / mean)


def _hermite(dx, y0, slope, d0, d1, s):
    """One interval's cubic, summed in the order of scipy's PPoly."""
    t = (d0 + d1 - 2 * slope) / dx
    c0 = t / dx
    c1 = (slope - d0) / dx - t
    result = y0 + d0 * s
    result = result + c1 * (s * s)
    return result + c0 * (s * s * s)


def _monotone(axis: np.ndarray, values: np.ndarray, at: float) -> np.ndarray:
    """Monotone (PCHIP) cubic along the last axis of values, at one point.

    The axis is the window of two to four grid points around the point.  The
    slopes at the interval's ends are Fritsch and Butland's as scipy's
    PchipInterpolator takes them, so the value is that interpolator's over
    the whole axis, without building one for each lookup.
    """
    k = len(axis)
    i = min(max(_interval(axis, at), 0), k - 2)
    h = axis[1:] - axis[:-1]
    m = (values[..., 1:] - values[..., :-1]) / h
    if k == 2:
        return _hermite(h[0], values[..., 0], m[..., 0], m[..., 0], m[..., 0], at - axis[0])

    # take the inner points' slopes at once, an end's where the interval has one
    inner = _inner_slope(h[:-1], h[1:], m[..., :-1], m[..., 1:])

    def slope(p: int):
        if p == 0:
            return _edge_slope(h[0], h[1], m[..., 0], m[..., 1])
        if p == k - 1:
            return _edge_slope(h[-1], h[-2], m[..., -1], m[..., -2])
        return inner[..., p - 1]

    return _hermite(h[i], values[..., i], m[..., i], slope(i), slope(i + 1), at - axis[i])


def _sign(x: float) -> float:
    return math.nan if x != x else float((x > 0) - (x < 0))


class Curve:
    """One quantity's monotone cubic along a whole axis, in plain floats.

    A root solver calls it many times, and numpy's per-call cost would
    dominate; each value equals _monotone's over the window around the point.
    """

    def __init__(self, axis: list[float], values: np.ndarray):
        self.x = axis
        self.values = values
        self.slopes: dict[int, float] = {}

    def _chord(self, p: int) -> tuple[float, float]:
        h = self.x[p + 1] - self.x[p]
        return h, (float(self.values[p + 1]) - float(self.values[p])) / h

    def _slope(self, p: int) -> float:
        if p in self.slopes:
            return self.slopes[p]
        last = len(self.x) - 1
        if p in (0, last):
            (h0, m0), (h1, m1) = (self._chord(0), self._chord(1)) if p == 0 else \
                (self._chord(last - 1), self._chord(last - 2))
            d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
            if _sign(d) != _sign(m0):
                d = 0.0
            elif _sign(m0) != _sign(m1) and abs(d) > 3.0 * abs(m0):
                d = 3.0 * m0
        else:
            (h0, m0), (h1, m1) = self._chord(p - 1), self._chord(p)
            if _sign(m1) != _sign(m0) or m1 == 0 or m0 == 0:
                d = 0.0
            else:
                w1, w2 = 2 * h1 + h0, h1 + 2 * h0
                d = 1.0 / ((w1 / m0 + w2 / m1) / (w1 + w2))
        self.slopes[p] = d
        return d

    def __call__(self, at: float) -> float:
        i = min(max(bisect.bisect_right(self.x, at) - 1, 0), len(self.x) - 2)
        h, m = self._chord(i)
        return _hermite(h, float(self.values[i]), m, self._slope(i), self._slope(i + 1), at - self.x[i])


def _lagrange(axis: np.ndarray, value: float) -> np.ndarray:
    """Weights of the polynomial through every point of a short axis."""
    return np.array(_weights(tuple(float(x) for x in axis), float(value)))


@lru_cache(maxsize=4096)
def _weights(axis: tuple[float, ...], value: float) -> tuple[float, ...]:
    weights = []
    for k, x in enumerate(axis):
        weight = 1.0
        for m, other in enumerate(axis):
            if m != k:
                weight *= (value - other) / (x - other)
        weights.append(weight)
    return tuple(weights)


# ---- characterisation -----------------------------------------------------

def deck(device: str, corner: simulate.Corner) -> str:
    """One deck with a finger for each (L, VDS, VSB), swept together in VGS."""
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    names = _names(device)
    lines = [f"* {model} at {corner.name}, one {FINGER_W:g} um finger per bias", "",
             simulate.header(corner)]

    # ground every finger's source, drive gates, drains and bodies
    lines.append("* gate, drain and body supplies")
    lines.append("vg g 0 dc 0 ac 1")
    lines += [f"vd{j} d{j} 0 {sign * v:g}" for j, v in enumerate(VDS)]
    lines += [f"vb{k} b{k} 0 {-sign * v:g}" for k, v in enumerate(VSB)]
    lines.append("")

    # Each drain current reaches the noise output through its own 1 ohm CCVS,
    # and the CCVSs are in series, so that one noise analysis gives every
    # finger's drain noise as a separate contribution.
    lines.append("* fingers, drain ammeters and the summed noise output")
    for n, (name, (i, j, k)) in enumerate(names):
        lines.append(f"vm{name} d{j} a{name} 0")
        lines.append(f"xm{name} a{name} g 0 b{k} {model} "
                     f"w={FINGER_W:g} l={LENGTHS[device][i]:g} m=1")
        lines.append(f"hm{name} sum{n + 1} {'0' if n == 0 else f'sum{n}'} vm{name} 1")
    lines.append("")

    # Save only each finger's total noise and drain current: storing every
    # noise generator of every finger takes most of a noise analysis' time.
    # The save command takes a limited number of names, so one finger a line.
    inner = [f"m.xm{name}.m{model}" for name, _ in names]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    lines += [f"save onoise.{m} i(vm{name})" for m, (name, _) in zip(inner, names)]

    # run noise and ac at each VGS, then the dc sweep
    lines += ["foreach v " + " ".join(f"{sign * v:g}" for v in VGS),
              "alter vg dc = $v",
              f"noise v(sum{len(names)}) vg lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
              "wrdata noise.txt " + " ".join(f"onoise.{m}" for m in inner),
              f"ac lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
              "wrdata ac.txt " + " ".join(f"i(vm{name})" for name, _ in names),
              "destroy all",
              "end"]
    lines += ["save " + " ".join(f"@{m}[{q}]" for q in PARAMETERS) for m in inner]
    lines += [f"dc vg 0 {sign * VGS[-1]:g} {sign * (VGS[1] - VGS[0]):g}",
              "wrdata dc.txt all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _names(device: str) -> list[tuple[str, tuple[int, int, int]]]:
    """Instance suffix and (L, VDS, VSB) indices of every finger."""
    return [(f"_{i}_{j}_{k}", (i, j, k)) for i in range(len(LENGTHS[device]))
            for j in range(len(VDS)) for k in range(len(VSB))]


def _read(path: Path) -> list[tuple[list[str], np.ndarray]]:
    """Blocks of a wrdata file: a header of names, then rows of numbers."""
    if not path.is_file():
        raise DeviceError(f"{path}: ngspice wrote no data")
    blocks: list[tuple[list[str], list[list[float]]]] = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(w) for w in words]
        except ValueError:
            blocks.append((words, []))
            continue
        if not blocks or len(row) != len(blocks[-1][0]):
            raise DeviceError(f"{path}:{number}: {len(row)} numbers do not match the header")
        blocks[-1][1].append(row)
    return [(names, np.array(rows, dtype=float).reshape(len(rows), len(names)))
            for names, rows in blocks]


def _columns(path: Path, header: list[str], names: list[str], width: int = 1) -> np.ndarray:
    """Indices of real columns, or of the first of complex pairs (width 2)."""
    where: dict[str, list[int]] = {}
    for n, word in enumerate(header):
        where.setdefault(word, []).append(n)
    found = []
    for name in names:
        places = where.get(name, [])
        if len(places) != width or places[-1] - places[0] != width - 1:
            raise DeviceError(f"{path}: column {name} missing or repeated")
        found.append(places[0])
    return np.array(found)


def _points(path: Path, count: int) -> tuple[list[str], np.ndarray]:
    """A file of single points under equal headers, as one array of rows."""
    blocks = _read(path)
    if len(blocks) != count or any(rows.shape[0] != 1 or header != blocks[0][0]
                                   for header, rows in blocks):
        raise DeviceError(f"{path}: expected {count} single points under one header")
    return blocks[0][0], np.vstack([rows for _, rows in blocks])


def _collect(device: str, folder: Path) -> dict[str, np.ndarray]:
    """Tables of one run, per um of width, shaped (L, VGS, VDS, VSB)."""
    model = DEVICES[device]
    names = _names(device)
    shape = (len(LENGTHS[device]), len(VDS), len(VSB), len(VGS))
    data = {}

    # read the dc sweep
    path = folder / "dc.txt"
    blocks = _read(path)
    if len(blocks) != 1 or blocks[0][1].shape[0] != len(VGS):
        raise DeviceError(f"{path}: expected one sweep of {len(VGS)} points")
    header, rows = blocks[0]
    if header[0] != "v-sweep" or not np.allclose(np.abs(rows[:, 0]), VGS, atol=1e-6):
        raise DeviceError(f"{path}: the sweep is not the VGS grid")
    for q in PARAMETERS:
        columns = _columns(path, header, [f"@m.xm{name}.m{model}[{q}]" for name, _ in names])
        data[q] = np.abs(rows[:, columns]).T.reshape(shape) / FINGER_W

    # refer each finger's drain noise to its gate through its own transfer
    path = folder / "noise.txt"
    header, rows = _points(path, len(VGS))
    drain = rows[:, _columns(path, header, [f"onoise.m.xm{name}.m{model}" for name, _ in names])]
    path = folder / "ac.txt"
    header, rows = _points(path, len(VGS))
    columns = _columns(path, header, [f"i(vm{name})" for name, _ in names], 2)
    transfer = np.hypot(rows[:, columns], rows[:, columns + 1])
    with np.errstate(divide="ignore", invalid="ignore"):
        data["noise"] = ((drain / transfer) ** 2).T.reshape(shape) * FINGER_W

    # check every value, then order the axes as (L, VGS, VDS, VSB)
    for q in QUANTITIES:
        _check(folder, q, data[q])
    return {q: np.ascontiguousarray(np.moveaxis(data[q], 3, 1)) for q in QUANTITIES}


def _check(folder: Path, quantity: str, values: np.ndarray) -> None:
    bad = ~np.isfinite(values)
    if quantity in LOGARITHMIC:
        bad |= values <= 0
    if bad.any():
        raise DeviceError(f"{folder}: {quantity} is not finite and positive at "
                          f"{int(bad.sum())} of {values.size} points")


def _kit_digest(corner: simulate.Corner) -> str:
    """Digest of the model files that the corner's header includes."""
    digest = hashlib.sha256()
    for line in simulate.header(corner).splitlines():
        if line.startswith(".include "):
            path = Path(line.split(None, 1)[1])
            try:
                stat = path.stat()
            except OSError:
                raise DeviceError(f"{path}: kit file not found") from None
            digest.update(path.name.encode())
            digest.update(_file_digest(str(path), stat.st_mtime_ns, stat.st_size))
    return digest.hexdigest()


@lru_cache(maxsize=None)
def _file_digest(path: str, mtime: int, size: int) -> bytes:
    return hashlib.sha256(Path(path).read_bytes()).digest()


def _meta(device: str, corner: simulate.Corner) -> dict:
    meta = {"format": FORMAT, "device": device, "model": DEVICES[device], "finger_w": FINGER_W,
            "noise_hz": NOISE_HZ, "corner": asdict(corner),
            "kit": _kit_digest(corner)}
    return json.loads(json.dumps(meta))


def _write(path: Path, device: str, corner: simulate.Corner, data: dict[str, np.ndarray]) -> None:
    # write beside the table and rename, so that a reader never sees half a file
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez(stream, meta=np.array(json.dumps(_meta(device, corner))),
                 l=np.array(LENGTHS[device]), vgs=np.array(VGS), vds=np.array(VDS),
                 vsb=np.array(VSB), **data)
    os.replace(partial, path)


def _characterise(device: str, corner: simulate.Corner, out: Path) -> tuple[Path, float]:
    start = time.monotonic()
    folder = out / "run" / f"{device}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)

    # clear the last run's data, since wrdata appends
    for name in ("noise.txt", "ac.txt", "dc.txt"):
        (folder / name).unlink(missing_ok=True)

    simulate.run(deck(device, corner), folder, "characterise")
    path = out / f"{device}_{corner.name}.npz"
    _write(path, device, corner, _collect(device, folder))
    return path, time.monotonic() - start


def _corners(corners) -> list[simulate.Corner]:
    if corners is None:
        return simulate.corners()
    return [c if isinstance(c, simulate.Corner) else simulate.corner(c) for c in corners]


def build(out: str | Path = "build/devices", corners=None, jobs: int | None = None) -> list[Path]:
    """Characterise both devices at the corners, one ngspice run each, in parallel."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    chosen = _corners(corners)
    jobs = jobs or os.cpu_count() or 1
    if jobs < 1:
        raise DeviceError(f"jobs must be at least 1, not {jobs}")

    # start the larger pfet runs first
    tasks = [(device, c) for device in ("pfet", "nfet") for c in chosen]
    print(f"devices: {len(tasks)} runs on {jobs} jobs into {out}", flush=True)
    start = time.monotonic()
    paths: dict[tuple[str, str], Path] = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_characterise, device, c, out): (device, c) for device, c in tasks}
        for done, future in enumerate(as_completed(futures), 1):
            device, c = futures[future]
            try:
                path, seconds = future.result()
            except (simulate.SimulationError, DeviceError) as error:
                for other in futures:
                    other.cancel()
                raise DeviceError(f"{device} at {c.name}: {error}") from None
            paths[device, c.name] = path
            print(f"devices: [{done}/{len(tasks)}] {device} {c.name} in {seconds:.1f} s",
                  flush=True)
    print(f"devices: {len(tasks)} tables in {time.monotonic() - start:.1f} s on {jobs} jobs",
          flush=True)
    return [paths[device, c.name] for device in DEVICES for c in chosen]


def load(device: str, corner: str | simulate.Corner, folder: str | Path = "build/devices") -> Table:
    """The table of one device at one corner, checked against the grid and the kit."""
    if device not in DEVICES:
        raise DeviceError(f"unknown device {device!r} ({', '.join(DEVICES)})")
    name = corner.name if isinstance(corner, simulate.Corner) else str(corner)
    path = Path(folder) / f"{device}_{name}.npz"
    if not path.is_file():
        raise DeviceError(f"{path}: no table; {HINT}")

    # read a file once while it stays unchanged; the build replaces a table
    # by renaming a new file onto it, which gives it a new inode
    stat = path.stat()
    key = (device, name, str(path.resolve()), stat.st_ino, stat.st_mtime_ns, stat.st_size)
    if key not in _LOADED:
        _LOADED[key] = _read_table(device, name, path)
    return _LOADED[key]


_LOADED: dict[tuple, Table] = {}


def _read_table(device: str, name: str, path: Path) -> Table:
    # read every array
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {key: archive[key] for key in archive.files}
        meta = json.loads(str(arrays["meta"]))
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise DeviceError(f"{path}: garbled table ({error}); {HINT}") from None
    missing = {"l", "vgs", "vds", "vsb", *QUANTITIES} - set(arrays)
    if missing or not isinstance(meta, dict):
        raise DeviceError(f"{path}: garbled table, without {', '.join(sorted(missing)) or 'meta'}; "
                          f"{HINT}")

    # compare with the present grid, corner and kit
    try:
        present = simulate.corner(name)
    except simulate.SimulationError as error:
        raise DeviceError(f"{path}: {error}") from None
    for key, value in _meta(device, present).items():
        if meta.get(key) != value:
            raise DeviceError(f"{path}: stale table, its {key} is not the present one; {HINT}")
    for key, axis in (("l", LENGTHS[device]), ("vgs", VGS), ("vds", VDS), ("vsb", VSB)):
        if arrays[key].shape != (len(axis),) or not np.allclose(arrays[key], axis, atol=1e-12):
            raise DeviceError(f"{path}: stale table, its {key} grid is not the present one; {HINT}")
    shape = (len(LENGTHS[device]), len(VGS), len(VDS), len(VSB))
    for q in QUANTITIES:
        values = arrays[q]
        if values.shape != shape or not np.isfinite(values).all() \
                or (q in LOGARITHMIC and not (values > 0).all()):
            raise DeviceError(f"{path}: garbled table, {q} is not {shape} finite values; {HINT}")

    return Table(device, name, present.temp, LENGTHS[device], VGS, VDS, VSB,
                 {q: arrays[q] for q in QUANTITIES})


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m fumarole.devices",
                                     description="Build the device lookup tables.")
    parser.add_argument("--out", default="build/devices")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    try:
        build(args.out, jobs=args.jobs)
    except (DeviceError, simulate.SimulationError) as error:
        raise SystemExit(f"fumarole.devices: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
