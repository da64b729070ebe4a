import os
import tempfile
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CELLS = ("cpldo_pass",)


class NetlistError(Exception):
    pass


def environment(templates=TEMPLATES):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(templates),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )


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
