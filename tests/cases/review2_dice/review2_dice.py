#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RUN_DIR = Path("build/review2_dice")

DECK = """* dice latch at trial widths, one gate buffer or two
.lib cornerMOSlv.lib {corner}
.temp {temp}
.param vdd={vdd} charge={charge}f tstrike=4n trise=20p tfall=100p

.subckt inv y a vdd vss wn=0.74u wp=0.84u
xn y a vss vss sg13_lv_nmos w={{wn}} l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w={{wp}} l=0.13u ng=1
.ends

.subckt tg a b g gb vdd vss
xn a g b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp a gb b vdd sg13_lv_pmos w=3.0u l=0.13u ng=1
.ends

vdd vdd 0 {{vdd}}
vgate gate 0 pwl({gate})
vd d 0 pwl(0 {first} 3n {first} 3.02n {second})

* d buffer
xd1 d_n d vdd 0 inv
xd2 d_int d_n vdd 0 inv wn=1.48u wp=2.24u

* gate buffers
xg1 gate_b1 gate vdd 0 inv
xg2 gate1 gate_b1 vdd 0 inv
{second_buffer}

xtg1 d_int x0 gate1 gate_b1 vdd 0 tg
xtg2 d_int x2 gate2 gate_b2 vdd 0 tg

* storage
xp0 x0 x3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xn0 x0 x1 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
xp1 x1 x0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xn1 x1 x2 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
xp2 x2 x1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xn2 x2 x3 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
xp3 x3 x2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xn3 x3 x0 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
xq q x1 vdd 0 inv

* strike
bstrike {strike_from} {strike_to} i = (time > tstrike) ? charge/(tfall-trise)*(exp(-(time-tstrike)/tfall) - exp(-(time-tstrike)/trise)) : 0

.tran 2p {stop}
.control
run
meas tran x0_held find v(x0) at=3.9n
meas tran x0_end find v(x0) at={probe}
meas tran x1_end find v(x1) at={probe}
meas tran x2_end find v(x2) at={probe}
meas tran x3_end find v(x3) at={probe}
meas tran node_min min v({node}) from=4n to=6n
meas tran node_max max v({node}) from=4n to=6n
meas tran cross_first when v({node})=0.6 cross=3
meas tran cross_last when v({node})=0.6 cross=4
.endc
.end
"""

RESTORE = """* restoring current of the gate inverter
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2
vgate gate 0 0
vnode node 0 0
xp node gate vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
.op
.control
run
print abs(i(vnode))
.endc
.end
"""

SHARED = "vtie1 gate2 gate1 0\nvtie2 gate_b2 gate_b1 0"
SEPARATE = "xg3 gate_b2 gate vdd 0 inv\nxg4 gate2 gate_b2 vdd 0 inv"

# first pulse writes the stored value, D then turns to the opposite value
WRITE_PULSE = "0 0 0.5n 0 0.52n {vdd} 2n {vdd} 2.02n 0"


def prepare():
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    init = (PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (RUN_DIR / ".spiceinit").write_text(init + "\nset num_threads=1\n")


def simulate(name, corner="mos_tt", vdd=1.2, temp=25, stored=1, separate=False,
             node="gate_b1", charge=0.0, gate_width_ps=None):
    gate = WRITE_PULSE
    stop, probe = "7n", "6.9n"
    if gate_width_ps is not None:
        end = 4.02 + gate_width_ps * 1e-3
        gate += f" 4n 0 4.02n {{vdd}} {end:.4f}n {{vdd}} {end + 0.02:.4f}n 0"
        stop, probe = f"{end + 3:.3f}n", f"{end + 2.9:.3f}n"
    high = "{vdd}"
    first, second = (high, "0") if stored else ("0", high)

    # a node at 1 loses charge to vss, a node at 0 gains it from vdd
    if node.startswith("gate_b"):
        strike_from, strike_to = node, "0"
    else:
        strike_from, strike_to = "vdd", node

    deck = DECK.format(corner=corner, temp=temp, vdd=vdd, charge=charge, gate=gate,
                       first=first, second=second, stop=stop, probe=probe, node=node,
                       second_buffer=SEPARATE if separate else SHARED,
                       strike_from=strike_from, strike_to=strike_to)
    path = RUN_DIR / f"{name}.cir"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=RUN_DIR, env=environment,
                            capture_output=True, text=True)
    values = {}
    for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M):
        try:
            values[key] = float(value)
        except ValueError:
            pass
    if "x0_end" not in values:
        sys.exit(f"{path}: no measurements\n{result.stderr[-2000:]}")
    return values


def state_ok(values, stored, vdd):
    expected = [1, 0, 1, 0] if stored else [0, 1, 0, 1]
    ends = [values[f"x{i}_end"] for i in range(4)]
    return all((level > vdd / 2) == bool(bit) for level, bit in zip(ends, expected))


def strike_search(stored, separate, node):
    tag = f"strike_s{stored}_{'sep' if separate else 'shared'}_{node}"

    def upset(charge):
        return not state_ok(simulate(tag, stored=stored, separate=separate, node=node,
                                     charge=charge), stored, 1.2)

    if upset(0.0):
        return "upset at 0 fC"
    if not upset(200.0):
        return "recovers at 200 fC, not searched"
    low, high = 0.1, 200.0
    for _ in range(10):
        middle = (low * high) ** 0.5
        if upset(round(middle, 3)):
            high = middle
        else:
            low = middle
    return f"critical charge {high:.1f} fC"


def restoring_current():
    path = RUN_DIR / "restore.cir"
    path.write_text(RESTORE)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=RUN_DIR, env=environment,
                            capture_output=True, text=True)
    found = re.search(r"abs\(i\(vnode\)\)\s+=\s+(\S+)", result.stdout)
    return float(found.group(1)) if found else float("nan")


def run_strike():
    print(f"gate inverter pmos 0.84 um, node at 0 V: {restoring_current() * 1e3:.3f} mA", flush=True)
    for separate in (False, True):
        for node in ("gate_b1", "gate1"):
            for stored in (1, 0):
                label = f"{'separate' if separate else 'shared'} buffers, {node}, stored {stored}"
                print(f"{label}: {strike_search(stored, separate, node)}", flush=True)

    values = simulate("window_shared", node="gate_b1", charge=100.0)
    print(f"shared buffers, gate_b1, 100 fC: below 0.6 V from {values['cross_first'] * 1e9:.3f} ns"
          f" to {values['cross_last'] * 1e9:.3f} ns, minimum {values['node_min']:.2f} V")
    for stored in (1, 0):
        values = simulate(f"deep_s{stored}", stored=stored, separate=True, node="gate_b1", charge=1000.0)
        verdict = "recovers" if state_ok(values, stored, 1.2) else "upset"
        print(f"separate buffers, gate_b1, stored {stored}, 1000 fC: {verdict}")


def least_write_width(corner, vdd, temp, stored):
    tag = f"write_{corner}_{vdd}_{temp}_s{stored}"

    def writes(width):
        values = simulate(tag, corner=corner, vdd=vdd, temp=temp, stored=stored,
                          gate_width_ps=width)
        if (values["x0_held"] > vdd / 2) != bool(stored):
            return None
        return state_ok(values, 1 - stored, vdd)

    first = writes(2000)
    if first is None:
        return f"cannot write {stored} at all"
    if not first:
        return "no write within 2000 ps"
    low, high = 5.0, 2000.0
    while high - low > 2:
        middle = (low + high) / 2
        if writes(middle):
            high = middle
        else:
            low = middle
    return f"{high:.0f} ps"


def run_write():
    corners = [("mos_tt", 1.2, 25), ("mos_ss", 1.08, 125), ("mos_ss", 1.08, -40),
               ("mos_sf", 1.08, 125), ("mos_sf", 1.08, -40),
               ("mos_fs", 1.08, 125), ("mos_fs", 1.08, -40)]
    for corner, vdd, temp in corners:
        zero = least_write_width(corner, vdd, temp, 1)
        one = least_write_width(corner, vdd, temp, 0)
        print(f"{corner} {vdd} V {temp} C: write 0 over 1 {zero}, write 1 over 0 {one}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["strike", "write"])
    mode = parser.parse_args().mode
    if not shutil.which("ngspice"):
        sys.exit("ngspice not found")
    prepare()
    run_strike() if mode == "strike" else run_write()


if __name__ == "__main__":
    main()
