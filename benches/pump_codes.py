"""Pump codes for every N and band, read from the register block by running it in Icarus."""

import os
import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE_RTL = ROOT / "rtl" / "catwalk_pump_table.sv"
N_VALUES = range(10, 17)

SWEEP = """
module pump_codes_tb;
  logic [4:0] n_div, ip_code, ii_code;
  logic [3:0] band;
  catwalk_pump_table dut (.*);
  initial begin
    for (int n = 10; n <= 16; n++)
      for (int b = 0; b < 16; b++) begin
        n_div = 5'(n);
        band = 4'(b);
        #1 $display("code %0d %0d %0d %0d", n, b, ip_code, ii_code);
      end
    $finish;
  end
endmodule
"""


def table(rtl=TABLE_RTL, workdir=None):
    """{(n, band): (ip_code, ii_code)} as the RTL sets them; raises if the run fails."""
    rtl = pathlib.Path(rtl)
    if not rtl.is_file():
        raise FileNotFoundError(f"no register block at {rtl}")
    with tempfile.TemporaryDirectory(dir=workdir) as scratch:
        bench = pathlib.Path(scratch) / "pump_codes_tb.sv"
        bench.write_text(SWEEP)
        image = pathlib.Path(scratch) / "pump_codes.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(rtl)],
                       check=True, capture_output=True, text=True)
        run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return parse(run.stdout)


def parse(text):
    codes = {}
    for line in text.splitlines():
        match = re.fullmatch(r"code (\d+) (\d+) (\S+) (\S+)", line.strip())
        if not match:
            continue
        n, band = int(match[1]), int(match[2])
        if not (match[3].isdigit() and match[4].isdigit()):
            raise ValueError(f"unknown code at N = {n}, band {band}: {line.strip()}")
        codes[n, band] = (int(match[3]), int(match[4]))
    missing = [(n, band) for n in N_VALUES for band in range(16) if (n, band) not in codes]
    if missing:
        raise ValueError(f"no codes for {len(missing)} pairs of N and band, first {missing[0]}")
    return codes


def markdown(codes):
    """The table as two Markdown grids, N down and band across."""
    lines = []
    for title, index in (("ip_code", 0), ("ii_code", 1)):
        lines.append(f"| {title} | " + " | ".join(str(band) for band in range(16)) + " |")
        lines.append("|---" * 17 + "|")
        for n in N_VALUES:
            lines.append(f"| N = {n} | " + " | ".join(str(codes[n, band][index]) for band in range(16)) + " |")
        lines.append("")
    return "\n".join(lines)


if __name__ == "__main__":
    print(markdown(table(workdir=os.environ.get("SIGNOFF_DIR"))))
