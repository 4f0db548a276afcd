"""The CDS charge integrator of release 1: its one description.

The capacitor array `cfb_array` holds both feedback capacitors and the four
emulator units of the two halves, all from one 100 fF unit.  Its unit counts
come from the bandwidth relation (fumarole.loop.feedback_cap), never from
constants: CFB = fclk (Cs1 + Cs2) / (2 pi A f3db), in units of Cs.

Rules for the parts not built yet (cases of the second review of the plan,
doc/design_review.rst; each stands in signoff/pending until its part exists):
- Common-mode loop sign: a rising vcmfb lowers the output common mode.  The
  SC CMFB's sense capacitors move vcmfb with the outputs, so the device that
  vcmfb controls must turn that into negative feedback: an inverting mirror
  inside ota ahead of the first stage's control, or the second stage's pfet
  sources with the first stage's common mode set apart.  The ota bench's ideal
  loop uses the same sign, and ota is simulated with cmfb before layout.
- vcmfb_ref is made on chip from ibias through a replica of the device that
  vcmfb controls, so it tracks process, temperature and supply; it is no pin of
  cds_integrator, and its current counts in idd_ua.
"""

from __future__ import annotations

from pathlib import Path

from fumarole import arrays, loop, spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs/integrator.toml"


def cfb_array(integrator: spec.IntegratorSpec | None = None) -> arrays.MimArray:
    s = integrator or spec.read_integrator(SPEC)
    source = Path(s.source).resolve() if s.source else SPEC
    if source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)
    cfb = loop.feedback_cap(s.fclk_hz, s.cs_sum_f, s.attenuation, s.f3db_hz)
    cfb_units = arrays.round_units(cfb / s.cs_nominal_f)
    members = (
        # CFB: top plate on the OTA-input side (sensitive), bottom on the output
        arrays.Member("cfb_p", cfb_units, top="cfb_p_top", bottom="cfb_p_bot"),
        arrays.Member("cfb_n", cfb_units, top="cfb_n_top", bottom="cfb_n_bot"),
        # emulator pairs: top plates on the beam node X, bottoms on the drives
        arrays.Member("cs1_p", 1, top="beam_p", bottom="drv1_p", kind="direct", group="emu_p"),
        arrays.Member("cs2_p", 1, top="beam_p", bottom="drv2_p", kind="direct", group="emu_p"),
        arrays.Member("cs1_n", 1, top="beam_n", bottom="drv1_n", kind="direct", group="emu_n"),
        arrays.Member("cs2_n", 1, top="beam_n", bottom="drv2_n", kind="direct", group="emu_n"),
    )
    return arrays.MimArray(
        cell="cfb_array", unit_f=s.cs_nominal_f, members=members,
        dummy_net="vssa", guard_net="vssa",
        source=f"{source} via fumarole.loop.feedback_cap "
               f"(CFB = {cfb * 1e12:.4f} pF = {cfb_units} units)")


ARRAYS = {"cfb_array": cfb_array}
