"""CDS charge integrator."""

from __future__ import annotations

from pathlib import Path

from fumarole import arrays, loop, mos, ota, spec, switches

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs/integrator.toml"


# strings in parallel in each emulator capacitor
EMULATOR_STRINGS = 2

# CH in units of this size, a few large units a side
HOLD_UNIT_F = 0.5e-12


def cfb_array(integrator: spec.IntegratorSpec | None = None) -> arrays.MimArray:
    """Both feedback capacitors and the emulator's sixteen units on one 100 fF unit."""
    s = integrator or spec.read_integrator(SPEC)

    # name the specification the counts come from
    source = Path(s.source).resolve() if s.source else SPEC
    if source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)

    # count CFB's units from the bandwidth relation, never from a constant
    cfb = loop.feedback_cap(s.fclk_hz, s.cs_sum_f, s.attenuation, s.f3db_hz)
    cfb_units = arrays.round_units(cfb / s.cs_nominal_f)

    members = (
        # CFB: top plate on the OTA-input side (sensitive), bottom on the output
        arrays.Member("cfb_p", cfb_units, top="cfb_p_top", bottom="cfb_p_bot"),
        arrays.Member("cfb_n", cfb_units, top="cfb_n_top", bottom="cfb_n_bot"),
        # Emulator pairs, each capacitor two strings of two units in series:
        # half a unit's mismatch in four units.  The strings' outer bottom
        # plates go to the beam node X and to the drive.
        *(arrays.Member(name, 1, top=beam, bottom=drive, kind="series", group=group,
                        series=arrays.SERIES, strings=EMULATOR_STRINGS)
          for name, beam, drive, group in (("cs1_p", "beam_p", "drv1_p", "emu_p"),
                                           ("cs2_p", "beam_p", "drv2_p", "emu_p"),
                                           ("cs1_n", "beam_n", "drv1_n", "emu_n"),
                                           ("cs2_n", "beam_n", "drv2_n", "emu_n"))),
    )
    return arrays.MimArray(
        cell="cfb_array", unit_f=s.cs_nominal_f, members=members,
        dummy_net="vssa", guard_net="vssa",
        source=f"{source} via fumarole.loop.feedback_cap "
               f"(CFB = {cfb * 1e12:.4f} pF = {cfb_units} units)")


def cmfb_caps() -> arrays.MimArray:
    """The SC CMFB's sense and switched capacitors, one large unit each."""
    if ota.CMFB_SWITCHED_F != ota.CMFB_SENSE_F:
        raise arrays.DescriptionError(
            f"cmfb_caps: ota.CMFB_SWITCHED_F = {ota.CMFB_SWITCHED_F:g} F differs from "
            f"ota.CMFB_SENSE_F = {ota.CMFB_SENSE_F:g} F; one unit serves both")

    # Each pair shares its top plate: vcmfb for the sense capacitors, and one
    # node for the switched ones, whose tops are always switched together.
    members = (
        arrays.Member("sense_p", 1, top="vcmfb", bottom="outp", kind="direct", group="sense"),
        arrays.Member("sense_n", 1, top="vcmfb", bottom="outn", kind="direct", group="sense"),
        arrays.Member("switched_p", 1, top="switched_top", bottom="switched_p", kind="direct",
                      group="switched"),
        arrays.Member("switched_n", 1, top="switched_top", bottom="switched_n", kind="direct",
                      group="switched"),
    )
    return arrays.MimArray(
        cell="cmfb_caps", unit_f=ota.CMFB_SENSE_F, members=members, columns=4,
        dummy_net="vssa", guard_net="vssa",
        source="fumarole.ota.CMFB_SENSE_F and CMFB_SWITCHED_F (one unit each)")


def hold_caps() -> arrays.MimArray:
    """CH of each half, from the beam node X to the OTA input."""
    units = ota.HOLD_CAP_F / HOLD_UNIT_F
    members = (
        arrays.Member("hold_p", units, top="ota_inn", bottom="beam_p"),
        arrays.Member("hold_n", units, top="ota_inp", bottom="beam_n"),
    )
    return arrays.MimArray(
        cell="hold_caps", unit_f=HOLD_UNIT_F, members=members, columns=4,
        dummy_net="vssa", guard_net="vssa",
        source=f"fumarole.ota.HOLD_CAP_F in units of {HOLD_UNIT_F * 1e12:g} pF")


ARRAYS = {"cfb_array": cfb_array, "cmfb_caps": cmfb_caps, "hold_caps": hold_caps}


# ---- cds_integrator -----------------------------------------------------
#
# One half: the sense pair meets the beam node X (beam_p), CH joins X to the
# OTA input, CFB runs from the output to its free plate (cfb_p_top).  In
# phase 1 X sits at the OTA's vicm, CH stores the OTA's input error and CFB
# holds the output at the OTA input.  In phase 2 CFB's free plate goes to X,
# the drive steps and the packet integrates on CFB.  Half p closes its loop
# through the OTA's inn, since outp rises with inp.

CELL = "cds_integrator"
PORTS = (
    "outp", "outn", "beam_p", "beam_n",
    "drv1_p_ph1", "drv1_p_ph2", "drv2_p_ph1", "drv2_p_ph2",
    "drv1_n_ph1", "drv1_n_ph2", "drv2_n_ph1", "drv2_n_ph2",
    "vcm", "ibias", "rst", "rst_b",
    "ph1", "ph1_b", "ph1e", "ph1e_b", "ph1l", "ph1l_b",
    "ph2", "ph2_b", "ph2e", "ph2e_b", "ph2l", "ph2l_b",
    "vdda", "vssa",
)

# Place these arrays, each port on the integrator's net of the same name but these
ARRAY_CELLS = ("cfb_array", "hold_caps")
ARRAY_NETS = {"cfb_array": {"cfb_p_bot": "outp", "cfb_n_bot": "outn"}}

# Connect the active cells port by port, in each cell's order
CELLS = (
    ("xota", "ota", ("ota_inp", "ota_inn", "outp", "outn", "vcmfb", "vcmfb_ref", "vicm",
                     "ibias", "vdda", "vssa")),
    ("xcmfb", "cmfb", ("outp", "outn", "vcmfb", "vcm", "vcmfb_ref", "ph1", "ph1_b",
                       "ph2", "ph2_b", "vdda", "vssa")),
)

# Transmission gates: name, capacitor-side terminal, other terminal, clock, role.
# The early copies open the beam node first at the end of phase 1 and CFB's
# free plate first at the end of phase 2, so the charge that integrates is
# sealed before the drive switches (late copies) let go of the plates.
SWITCHES = (
    ("sample_p", "beam_p", "vicm", "ph1e", "sample"),
    ("sample_n", "beam_n", "vicm", "ph1e", "sample"),
    ("hold_p", "cfb_p_top", "ota_inn", "ph1", "hold"),
    ("hold_n", "cfb_n_top", "ota_inp", "ph1", "hold"),
    ("integrate_p", "cfb_p_top", "beam_p", "ph2e", "integrate"),
    ("integrate_n", "cfb_n_top", "beam_n", "ph2e", "integrate"),
    *((f"{plate}_{phase}", plate, f"{plate}_{phase}", f"{phase}l", "drive")
      for plate in ("drv1_p", "drv2_p", "drv1_n", "drv2_n") for phase in ("ph1", "ph2")),
    # Reset differentially, only in phase 1: the outputs to each other and
    # CFB's free plates to vicm, each through a gate on rst and one on ph1.
    # The gates on rst face the outputs and the plates, so that after release
    # the ph1 gates, which still switch, see neither; a ph1 gate on one output
    # alone would inject into that output every cycle.
    ("reset_outp", "outp", "reset_outp", "rst", "reset"),
    ("reset_out_ph1", "reset_outp", "reset_outn", "ph1", "reset"),
    ("reset_outn", "outn", "reset_outn", "rst", "reset"),
    ("reset_p", "cfb_p_top", "reset_p", "rst", "reset"),
    ("reset_p_ph1", "reset_p", "vicm", "ph1", "reset"),
    ("reset_n", "cfb_n_top", "reset_n", "rst", "reset"),
    ("reset_n_ph1", "reset_n", "vicm", "ph1", "reset"),
)


# ---- switch arrays ---------------------------------------------------------

SWITCH_SIZES = ROOT / "designs/cds_switches.json"


def twin(gate: str) -> str:
    """The gate of the other half: each p and n of the name swapped."""
    swaps = {"p": "n", "n": "p", "outp": "outn", "outn": "outp"}
    return "_".join(swaps.get(part, part) for part in gate.split("_"))


def switch_array(role: str, kind: str) -> mos.MosArray:
    """One role's devices of one kind: half p's gates in the table's order,
    a gate of both halves in the middle, then half n's twins mirrored."""
    gates = [s for s in SWITCHES if s[4] == role]
    names = [g[0] for g in gates]
    first = [n for n in names if twin(n) != n and names.index(n) < names.index(twin(n))]
    order = first + [n for n in names if twin(n) == n] + [twin(n) for n in reversed(first)]

    # Take as the drain the terminal that fewer of the role's gates share, so
    # that no two devices of the array drain into one net.
    shared: dict[str, int] = {}
    for _, a, b, _, _ in gates:
        shared[a] = shared.get(a, 0) + 1
        shared[b] = shared.get(b, 0) + 1
    members = {}
    for name, a, b, clock, _ in gates:
        drain, source = (b, a) if shared[b] < shared[a] else (a, b)
        members[name] = mos.Member(name, 1, drain, clock if kind == "nfet" else f"{clock}_b", source)

    # size every finger as the role's gate
    gate = switches.from_json(SWITCH_SIZES).roles[role]
    w, l = (gate.w_nfet, gate.l_nfet) if kind == "nfet" else (gate.w_pfet, gate.l_pfet)
    return mos.MosArray(cell=f"cds_{role}_{kind}", device=kind, w=w, l=l, pattern="interdigitated",
                        members=tuple(members[n] for n in order), mirrored=True,
                        source="designs/cds_switches.json")


SWITCH_ARRAYS = {f"cds_{role}_{kind}": (lambda role=role, kind=kind: switch_array(role, kind))
                 for role in switches.ROLES for kind in ("nfet", "pfet")}
ARRAYS.update(SWITCH_ARRAYS)
