#!/usr/bin/env python3
"""Heacal residual bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from heacal import capacitors, runner  # noqa: E402
from heacal.waveforms import read_capacitances, read_printed  # noqa: E402

WORDS = ("word_p8", "word_n8", "word_p7", "word_n7")


def deck(env):
    """Calibration through the MSB and MSB-1 measurements of both halves, then read-back of their codes."""
    folder = env["SIGNOFF_DIR"]
    return f"""* Heacal residual bench, written by benches/residual.py
{runner.includes(env, ROOT / 'netlist' / 'deviations.spice', ROOT / 'netlist' / 'heacal.spice')}
{runner.converter_sources(300.0)}
* calibration enable
vcal_en cal_en 0 {{vdd}}
vcal_avg1 cal_avg1 0 0
vcal_avg0 cal_avg0 0 0

* read-back select: entries 0 to 3 (P8, N8, P7, N7), 50 ns each from 15.70 us
vsel3 cal_sel3 0 0
vsel2 cal_sel2 0 0
vsel1 cal_sel1 0 pwl(0 0 15.80u 0 15.801u {{vdd}})
vsel0 cal_sel0 0 pwl(0 0 15.75u 0 15.751u {{vdd}} 15.80u {{vdd}} 15.801u 0 15.85u 0 15.851u {{vdd}})

* inputs idle at mid-scale through 100 ohm each
vinp_source inp_source 0 {{vcm}}
rinp inp_source vinp 100
vinn_source inn_source 0 {{vcm}}
rinn inn_source vinn 100

xdut vinp vinn vref vcm vdd 0 clk rst_n cal_en cal_avg1 cal_avg0 cal_sel3 cal_sel2 cal_sel1 cal_sel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid cal_done cal_sat
+ cal_word9 cal_word8 cal_word7 cal_word6 cal_word5 cal_word4 cal_word3 cal_word2 cal_word1 cal_word0 heacal

* read-back word as a signed number
bword word 0 v = -512*u(v(cal_word9)-{{vdd/2}}) + 256*u(v(cal_word8)-{{vdd/2}}) + 128*u(v(cal_word7)-{{vdd/2}})
+ + 64*u(v(cal_word6)-{{vdd/2}}) + 32*u(v(cal_word5)-{{vdd/2}}) + 16*u(v(cal_word4)-{{vdd/2}})
+ + 8*u(v(cal_word3)-{{vdd/2}}) + 4*u(v(cal_word2)-{{vdd/2}}) + 2*u(v(cal_word1)-{{vdd/2}}) + u(v(cal_word0)-{{vdd/2}})

.options method=gear reltol=1e-4 xtrtol=7
.control
save v(word) v(cal_sat) v(xdut.x_p) v(xdut.x_n)
tran 5n 15.9u 0 20n
meas tran word_p8 find v(word) at=15.73u
meas tran word_n8 find v(word) at=15.78u
meas tran word_p7 find v(word) at=15.83u
meas tran word_n7 find v(word) at=15.88u
meas tran cal_sat find v(cal_sat) at=15.88u
meas tran x_p_min min v(xdut.x_p) from=1.6u to=15.62u
meas tran x_p_max max v(xdut.x_p) from=1.6u to=15.62u
meas tran x_n_min min v(xdut.x_n) from=1.6u to=15.62u
meas tran x_n_max max v(xdut.x_n) from=1.6u to=15.62u
{capacitors.print_commands(runner.netlist_text(env), folder + '/capacitors.txt')}.endc
.end
"""


def last(printed, name):
    if name not in printed:
        raise ValueError(f"the deck printed no {name}")
    return printed[name][-1]


def main():
    env = runner.environment()
    folder = Path(env["SIGNOFF_DIR"])
    image = ROOT / "build" / "heacal_ctrl.vvp"
    if not image.is_file():
        raise RuntimeError(f"{image} is missing: run make rtl")
    print("calibrating through the MSB and MSB-1 measurements on transistors", flush=True)
    log = runner.simulate(env, "residual", deck(env), stepping_fails=False, failed=runner.CONVERTER_FAILED)
    printed = read_printed(log)
    codes = []
    for name in WORDS:
        value = last(printed, name)
        if value != round(value):
            raise ValueError(f"{name} = {value} is not a whole code")
        codes.append(int(round(value)))
    table = read_capacitances((folder / "capacitors.txt").read_text())
    worst = 0.0
    for index, half, code, measured, true in capacitors.residual_misses(table, runner.netlist_text(env), codes):
        print(f"{half.upper()}{index}: code {code} half-steps, measured {measured:+.3f} LSB, "
              f"from capacitors {true:+.3f} LSB")
        worst = max(worst, abs(measured - true))
    print(f"cal_sat = {last(printed, 'cal_sat'):.0f}")
    print(f"error_lsb = {worst:.4f}")
    print(f"x_cal_min_v = {min(last(printed, 'x_p_min'), last(printed, 'x_n_min')):.4f}")
    print(f"x_cal_max_v = {max(last(printed, 'x_p_max'), last(printed, 'x_n_max')):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"residual: {error}", file=sys.stderr)
        sys.exit(1)
