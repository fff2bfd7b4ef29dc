import os
import re
import subprocess
import sys
from pathlib import Path

from vettedlatch.hardening.netlist import instanced

CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125)}
WIDTHS_PS = [20, 30, 40, 50, 60, 80, 100, 150, 200, 300]
EDGE_PS = 50
LOAD_FF = 5


def netlist(cdl):
    return instanced(Path(cdl).read_text())


def deck(corner, cdl_text):
    vdd, temp = CORNERS[corner]
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    steps = " ".join(f"{w}p" for w in WIDTHS_PS)
    return f"""* ve_latq_x1 sizing at {corner}
.lib {kit}/models/cornerMOSlv.lib mos_{corner}
{cdl_text}
.option num_threads=1
.temp {temp}
.param vdd={vdd} width=100p
vdd VDD 0 {vdd}
vss VSS 0 0
vd D 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
vck CLK 0 pulse(0 {vdd} 2n {EDGE_PS}p {EDGE_PS}p {{width}} 4n)
vckb CLKB 0 pulse({vdd} 0 2n {EDGE_PS}p {EDGE_PS}p {{width}} 4n)
xdut D CLK CLKB Q VDD VSS ve_latq_x1
cload Q 0 {LOAD_FF}f
.ic v(xdut.b)=0 v(xdut.c)={vdd} v(xdut.fb)=0 v(Q)=0
.control
pre_osdi {kit}/osdi/psp103.osdi
foreach w {steps}
  alterparam width=$w
  reset
  tran 1p 9n uic
  meas tran high find v(Q) at=5n
  meas tran low find v(Q) at=9n
  meas tran rise trig v(CLK) val={vdd / 2} rise=1 targ v(Q) val={vdd / 2} rise=1
  meas tran fall trig v(CLK) val={vdd / 2} rise=2 targ v(Q) val={vdd / 2} fall=1
  echo "result width=$w high=$&high low=$&low"
  echo "delay width=$w rise=$&rise fall=$&fall"
end
.endc
.end
"""


def run(corner, cdl, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"sizing_{corner}.sp"
    path.write_text(deck(corner, netlist(cdl)))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}:\n{output[-2000:]}")
    return parse(output, CORNERS[corner][0])


def number(text):
    value = float(text)
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"not a finite number: {text}")
    return value


def parse(output, vdd):
    writes = {}
    try:
        for match in re.finditer(r"result width=(\d+)p high=(\S+) low=(\S+)", output):
            width, high, low = int(match.group(1)), number(match.group(2)), number(match.group(3))
            writes[width] = high > 0.9 * vdd and low < 0.1 * vdd
        # the delay is read at the widest pulse, where a failed write cannot void the measure
        delay = re.search(rf"delay width={WIDTHS_PS[-1]}p rise=(\S+) fall=(\S+)", output)
        rise, fall = (number(delay.group(1)), number(delay.group(2))) if delay else (None, None)
    except ValueError as error:
        raise RuntimeError(f"garbled ngspice output: {error}") from error
    if sorted(writes) != sorted(WIDTHS_PS) or rise is None:
        raise RuntimeError(f"unparsed ngspice output:\n{output[-2000:]}")
    passing = [w for w in WIDTHS_PS if writes[w]]
    if not passing or any(not writes[w] for w in WIDTHS_PS if w > passing[0]):
        raise RuntimeError(f"no clean least write pulse: {writes}")
    return passing[0], rise, fall


def main(argv):
    cdl = argv[1] if len(argv) > 1 else "build/cdl/ve_latq_x1.cdl"
    folder = Path(argv[2] if len(argv) > 2 else "build/sizing/ve_latq_x1")
    for corner in CORNERS:
        least, rise, fall = run(corner, cdl, folder / corner)
        print(f"{corner}: least write pulse {least} ps, CLK to Q {rise * 1e12:.0f} ps rise, {fall * 1e12:.0f} ps fall")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
