import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+\.\w+) = (\d+)$")


class BenchError(Exception):
    pass


def build_and_run(sources, image, plusargs=(), defines=(), top=None):
    """Compiles with iverilog -g2012 and runs vvp; returns everything the run printed."""
    image = Path(image)
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image)] + [f"-D{define}" for define in defines]
    if top:
        command += ["-s", top]
    compiled = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"vvp failed with status {result.returncode}:\n{output}")
    return output


def figures(text, prefix, names, least_checks):
    """The counts that a testbench printed under prefix, each exactly once; too few checks fail."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(prefix + "."):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match or match[1] not in names:
            raise BenchError(f"unparsed line: {line}")
        if match[1] in found:
            raise BenchError(f"{match[1]} printed twice")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no " + ", ".join(missing))
    checks = found[f"{prefix}.checks"]
    if checks < least_checks:
        raise BenchError(f"only {checks} checks were made, expected at least {least_checks}")
    return found
