"""Delay of one slow-ramp point of mux2i_4 against the maximum time step, into reports/step-study.md."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from axcorner import kit  # noqa: E402

STEPS = (22e-12, 11e-12, 5.5e-12, 2.75e-12, 1e-12, 0.5e-12, 0.25e-12)
RAMP = 2.5e-9                   # rail to rail: 1.5 ns between 20 % and 80 %, derate 1
DECK = """* step study: mux2i_4 A0 rise, Y fall, 1.5 ns slew, 0.5 fF, tt_025C_1v80
.lib "{models}" tt
.include "{netlist}"
.temp 25.0
vsupply vdd 0 1.8
v_A0 A0 0 pwl(0 0 1.0e-11 0 {end} 1.8)
v_A1 A1 0 1.8
v_S S 0 0
cload_Y Y 0 0.5f
x1 A0 A1 S 0 0 vdd vdd Y sky130_fd_sc_hd__mux2i_4
.control
foreach step {steps}
tran $step 1.7e-9 0 $step
meas tran tin when v(A0)=0.9 rise=1
meas tran tout when v(Y)=0.9 fall=last
let delay = (tout - tin) * 1e12
echo "AXSTEP $step $&delay"
destroy all
end
quit
.endc
.end
"""


def main():
    netlist = ROOT / "build" / "reduce" / "sky130_fd_sc_hd__mux2i_4.spice"
    if not netlist.is_file():
        raise SystemExit(f"{netlist} is missing; run axcorner extract and reduce for mux2i_4")
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "step.sp"
        deck.write_text(DECK.format(models=kit.models(), netlist=netlist, end=1e-11 + RAMP,
                                    steps=" ".join(f"{step:g}" for step in STEPS)))
        stdout = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder).stdout
    found = [(float(step), float(delay)) for step, delay in re.findall(r"^AXSTEP (\S+) (\S+)$", stdout, re.M)]
    if len(found) != len(STEPS):
        raise SystemExit(f"ngspice printed {len(found)} of {len(STEPS)} steps:\n{stdout[-2000:]}")
    final = found[-1][1]
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    lines = [f"Written by reports/step_study.py at commit {commit}.", "",
             "mux2i_4, A0 rising to Y falling with A1 high and S low, 1.5 ns slew, 0.5 fF, tt_025C_1v80, reduced "
             "netlist. The delay at each maximum step, and its difference from the smallest step's.", "",
             "| maximum step (ps) | delay (ps) | difference (ps) |", "|---|---|---|"]
    lines += [f"| {step * 1e12:g} | {delay:.3f} | {delay - final:+.3f} |" for step, delay in found]
    (ROOT / "reports" / "step-study.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
