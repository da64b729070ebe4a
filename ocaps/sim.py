import os
import shutil
import subprocess
from pathlib import Path

# the model files of the sign-off header, in its order
MODEL_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


class SimError(Exception):
    pass


def combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise SimError(f"{folder} not found")
    return folder


def header(process, temp):
    if process not in PROCESSES:
        raise SimError(f"process must be one of {', '.join(PROCESSES)}, got {process!r}")
    folder = combined()
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in MODEL_FILES:
        path = folder / name.format(process=process)
        if not path.is_file():
            raise SimError(f"{path} not found")
        lines.append(f".include {path}")
    lines.append(".option klu")
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def run(folder, deck, name="run.sp", timeout=600):
    """Run one ngspice batch job with one thread in folder, and return its output."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
    except subprocess.TimeoutExpired:
        raise SimError(f"{folder / name}: ngspice did not end within {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0:
        raise SimError(f"{folder / name}: ngspice exited with {result.returncode}, see {folder / 'run.out'}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered:
            raise SimError(f"{folder / name}: {line.strip()}")
    return output


def copy_run(run, out, files=("run.sp", "cells.spice")):
    """A fresh copy of files of a run folder of signoff sim in out, with signoff's .spiceinit beside them."""
    run, out = Path(run), Path(out)
    # signoff keeps the .spiceinit of its runs in the spice folder beside spec
    spiceinit = run.parent.parent.parent / "spice" / ".spiceinit"
    for path in [run / name for name in files] + [spiceinit]:
        if not path.is_file():
            raise SimError(f"{path}: not found")
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    for name in files:
        shutil.copy(run / name, out / name)
    shutil.copy(spiceinit, out / ".spiceinit")
    return out


def run_copy(folder):
    """ngspice on the deck of a copied run folder, one thread, its log in run.log, and its CPU time in seconds."""
    folder = Path(folder)
    env = {**os.environ, "HOME": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "w", encoding="utf-8") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise SimError(f"{folder}: ngspice exited with {code}, see run.log")
    return usage.ru_utime + usage.ru_stime
