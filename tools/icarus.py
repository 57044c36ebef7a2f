"""Trim logic runs in Icarus"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "trim_decode.sv", ROOT / "rtl" / "trim_search.sv"]


class CompileError(Exception):
    """The RTL and a bench did not compile; the message is the compiler's output."""


def write_table(path, table):
    """Write one line 'code f_hz' a code, as the benches read it."""
    path.write_text("".join(f"{code} {hertz:.6f}\n" for code, hertz in enumerate(table)))
    return path


def run(bench, binary, plusargs=(), relay=None):
    """Compile the RTL with one bench and run it; the exit code of vvp and its output."""
    # Compile the RTL with the bench
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(bench.parent), "-o", str(binary), *map(str, RTL), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise CompileError(compiled.stdout + compiled.stderr)

    # Run it, relaying each line under the tool's name when asked
    if relay:
        print(f"{relay}: running {bench.name}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(binary), *plusargs], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if relay:
                print(line, end="", flush=True)
    return process.returncode, "".join(lines)
