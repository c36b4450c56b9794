"""Compiles SystemVerilog sources with Icarus and runs the result."""
import shutil
import subprocess


class IcarusError(Exception):
    pass


def run(sources, binary, plusargs=(), cwd=None, timeout=300, top=None):
    """Compiles sources into binary (with top as its root module if given), runs it with the
    plusargs and returns the output of both steps.

    A missing tool or source, a non-zero exit or a step past its timeout raises IcarusError.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} is not on PATH")
    for source in sources:
        if not source.is_file():
            raise IcarusError(f"{source}: missing")
    roots = ["-s", top] if top else []
    steps = [["iverilog", "-g2012", "-o", str(binary), *roots, *map(str, sources)],
             ["vvp", "-n", str(binary), *plusargs]]
    results = []
    for step in steps:
        try:
            result = subprocess.run(step, cwd=cwd, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise IcarusError(f"{step[0]} did not finish in {timeout} s") from error
        if result.returncode != 0:
            raise IcarusError(f"{step[0]} failed ({result.returncode}): {result.stdout}{result.stderr}".strip())
        results.append(result)
    return results
