import math
import os
import tempfile
from pathlib import Path

import jinja2

from ocaps import design

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CELLS = (
    "cpldo_pass",
    "cpldo_prereg",
    "cpldo_cco",
    "cpldo_pump",
    "cpldo_string",
    "cpldo_pump_half",
    "cpldo_amp",
    "cpldo_core",
    "cpldo",
)

# res_xhigh_po at its narrowest width, nominal sheet and head resistance of the kit's model at 25 C
RESISTOR_WIDTH_UM = 0.35
SHEET_OHM = 2000.0
HEAD_OHM = 188.2
# cap_mim_m3_1 area density and the growth of each side
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15
# diffusion reach beyond the gate on each side of a MOSFET
DIFFUSION_UM = 0.29


class NetlistError(Exception):
    pass


def resistor_length(r_kohm, w=RESISTOR_WIDTH_UM):
    """Drawn length in um of a res_xhigh_po of r_kohm at width w, from the kit model's nominal equations."""
    if not (math.isfinite(r_kohm) and r_kohm > 0):
        raise NetlistError(f"resistance must be positive and finite, got {r_kohm!r} kOhm")
    weff = w - 0.056
    narrow = 0.0672 * max(0.69 - w, 0.0)
    head = HEAD_OHM / (weff - narrow + 1.41)
    body = r_kohm * 1e3 - 2 * head
    if body <= 0:
        raise NetlistError(f"{r_kohm} kOhm is below the two heads of a res_xhigh_po ({2 * head:.0f} Ohm)")
    return round(body * (weff - narrow) / SHEET_OHM + 0.0592, 3)


def mim_side(c_pf):
    """Side in um of a square cap_mim_m3_1 of c_pf."""
    if not (math.isfinite(c_pf) and c_pf > 0):
        raise NetlistError(f"capacitance must be positive and finite, got {c_pf!r} pF")
    return round(math.sqrt(c_pf * 1e3 / MIM_FF_PER_UM2) - MIM_GROWTH_UM, 3)


def diffusion(w):
    """ad, as, pd and ps of a one-finger MOSFET of width w in um."""
    area = round(w * DIFFUSION_UM, 4)
    perimeter = round(2 * (w + DIFFUSION_UM), 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def one_instance(mosfet):
    """A section drawn as one instance of one finger, which must give no count of fingers or units."""
    for count in ("fingers", "units"):
        if hasattr(mosfet, count):
            raise NetlistError(
                f"a {mosfet.device} of {mosfet.w} um by {mosfet.l} um is drawn as one instance, "
                f"but its section gives {getattr(mosfet, count)} {count}"
            )
    return mosfet


def repeated(mosfet):
    """A section drawn as repeated instances, which must give their count as units."""
    if not isinstance(mosfet, design.RepeatedMosfet):
        raise NetlistError(
            f"a {mosfet.device} of {mosfet.w} um by {mosfet.l} um is drawn as repeated units, "
            "but its section gives no units"
        )
    return mosfet


def environment(templates=TEMPLATES):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(templates),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )
    env.globals.update(
        resistor_length=resistor_length,
        mim_side=mim_side,
        diffusion=diffusion,
        one_instance=one_instance,
        repeated=repeated,
    )
    return env


def render(design, cell, templates=TEMPLATES):
    name = f"{cell}.spice.j2"
    try:
        template = environment(templates).get_template(name)
        return template.render(
            source=str(design.source),
            kit=design.kit,
            choice=design.choice,
            **design.devices(),
        )
    except NetlistError as error:
        raise NetlistError(f"{Path(templates) / name}: {error}") from None
    except jinja2.TemplateNotFound:
        raise NetlistError(f"{Path(templates) / name}: template not found") from None
    except jinja2.TemplateError as error:
        line = f", line {error.lineno}" if getattr(error, "lineno", None) else ""
        reason = " ".join(str(error).split())
        raise NetlistError(f"{Path(templates) / name}{line}: {reason}") from None


def write(design, out, cells=CELLS, templates=TEMPLATES):
    texts = {cell: render(design, cell, templates) for cell in cells}

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        target = out / f"{cell}.spice"
        _write_atomic(target, text)
        written.append(target)
    return written


def _write_atomic(target, text):
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        # mkstemp creates the file readable by its owner only
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
