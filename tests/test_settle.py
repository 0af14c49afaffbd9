import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import run_bench, views
from longem import spice
from longem.measure import MeasureError, settle_time

RAMP_END = 1e-6      # s, the 1 us ramp
WINDOW = 30e-6
STEP = 10e-9         # the bench's least largest step
DC = 5e-6            # A
TIME = np.arange(0, 3101) * STEP     # 0 to 31 us


def ramped(settled):
    """IOUT rising with VDD during the ramp and following settled (in units of DC) after it."""
    x = (TIME - RAMP_END) * 1e6
    values = np.interp(TIME, [0, RAMP_END], [0, settled(np.zeros(1))[0]])
    return np.where(x >= 0, settled(np.maximum(x, 0)), values) * DC


def triangles(*shapes):
    """DC with triangular excursions, each (start us, width us, peak in units of DC)."""
    def settled(x):
        level = np.ones_like(x)
        for start, width, peak in shapes:
            level += np.interp(x, [start, start + width / 2, start + width], [0, peak - 1, 0])
        return level
    return ramped(settled)


def settle_us(iout, dc=DC, time=TIME):
    return settle_time(time, iout, RAMP_END, WINDOW, dc) * 1e6


# FROM THE END OF THE RAMP
def test_inside_from_the_end_of_the_ramp_is_zero():
    # 0.5% ripple never reaches the 1% edge: 0
    iout = ramped(lambda x: 1 + 0.005 * np.sin(2 * np.pi * x / 3))
    assert settle_us(iout) == 0


def test_core_still_rising_reads_its_entry():
    # DR-21: 1 - 0.6 exp(-x/tau) enters the band when 0.6 exp(-x/tau) = 0.01,
    # at x = tau ln 60 = 14 us with tau = 14 us / ln 60 = 3.4195 us
    tau = 14 / math.log(60)
    iout = ramped(lambda x: 1 - 0.6 * np.exp(-x / tau))
    assert iout[100] == pytest.approx(0.4 * DC)
    assert settle_us(iout) == pytest.approx(14, abs=STEP * 1e6)


@pytest.mark.parametrize("hand", [4.99, 5.01])
@pytest.mark.parametrize("side", ["above", "below"])
def test_last_exit_near_5us(hand, side):
    # above: 1 + 0.05 exp(-x/tau) meets the upper edge at x = tau ln 5
    # below: 1 - 0.6 exp(-x/tau) meets the lower edge at x = tau ln 60
    # tau is chosen so that x is the hand value, 4.99 or 5.01 us
    if side == "above":
        tau = hand / math.log(5)
        iout = ramped(lambda x: 1 + 0.05 * np.exp(-x / tau))
    else:
        tau = hand / math.log(60)
        iout = ramped(lambda x: 1 - 0.6 * np.exp(-x / tau))
    assert settle_us(iout) == pytest.approx(hand, abs=STEP * 1e6)


def test_overshoot_that_returns_reads_its_last_exit():
    # inside at the end of the ramp, then up to 1.03 DC at 3 us and back at 4 us:
    # 1.01 is passed on the way down at 3 + 0.02/0.03 = 3.6667 us
    iout = triangles((2, 2, 1.03))
    assert settle_us(iout) == pytest.approx(3 + 2 / 3, abs=1e-9)


@pytest.mark.parametrize("shapes, hand", [
    # second excursion exits at its peak + half width * 0.01/0.02 (10.75 us)
    # or at its peak + half width * 0.03/0.04 (13.5 us), whichever comes later
    (((2, 4, 1.04), (10, 1, 1.02)), 10.75),    # larger first, both above
    (((2, 1, 1.02), (10, 4, 1.04)), 13.5),     # larger last, both above
    (((2, 4, 1.04), (10, 1, 0.98)), 10.75),    # larger above first, smaller below last
    (((2, 1, 0.98), (10, 4, 1.04)), 13.5),     # smaller below first, larger above last
    (((2, 4, 0.96), (10, 1, 1.02)), 10.75),    # larger below first, smaller above last
    (((2, 1, 1.02), (10, 4, 0.96)), 13.5),     # smaller above first, larger below last
])
def test_later_of_two_excursions_wins(shapes, hand):
    assert settle_us(triangles(*shapes)) == pytest.approx(hand, abs=1e-9)


@pytest.mark.parametrize("peak, hand", [
    # 0.9%: never outside, 0
    # 1.1%: the edge is passed on the way back at 3 + 0.001/0.011 = 3.0909 us
    (1.009, 0), (0.991, 0),
    (1.011, 3 + 1 / 11), (0.989, 3 + 1 / 11),
])
def test_excursion_either_side_of_one_percent(peak, hand):
    assert settle_us(triangles((2, 2, peak))) == pytest.approx(hand, abs=1e-9)


# WINDOW LENGTH
def test_ending_outside_reads_the_window():
    # settles at 1.5% off: outside at the end, 30 us
    iout = ramped(lambda x: 1.015 - 0.5 * np.exp(-x / 2))
    assert settle_us(iout) == pytest.approx(30)


def test_stalled_core_reads_the_window():
    # 1 nA for the whole run: outside and below 1 uA, 30 us
    assert settle_us(np.full(TIME.shape, 1e-9)) == pytest.approx(30)


def test_below_one_microamp_inside_the_band_reads_the_window():
    # DC 1.005 uA and IOUT 0.998 uA is 0.7% off, inside the band but below 1 uA: 30 us
    assert settle_us(np.full(TIME.shape, 0.998e-6), dc=1.005e-6) == pytest.approx(30)


# REFUSALS
def test_dc_below_one_microamp_fails():
    with pytest.raises(MeasureError, match="DC value is below 1 uA"):
        settle_us(np.full(TIME.shape, 0.9e-6), dc=0.9e-6)


def stored(index, value):
    array = np.full(TIME.shape, DC)
    array[index] = value
    return array


@pytest.mark.parametrize("time, iout, message", [
    (TIME, np.full(TIME.size - 1, DC), "time points but"),
    (np.array([0, 0.5e-6, 31e-6]), np.full(3, DC), "fewer than two samples"),
    (np.where(np.arange(TIME.size) == 1500, TIME[1499], TIME), np.full(TIME.shape, DC),
     "time must rise"),
    (TIME[:3000], np.full(3000, DC), "before the end of the window"),
    (TIME[200:], np.full(TIME.size - 200, DC), "after the end of the ramp"),
    (TIME, stored(2000, np.nan), "finite"),
    (np.where(np.arange(TIME.size) == 5, np.inf, TIME), np.full(TIME.shape, DC), "finite"),
])
def test_unusable_data_fails(time, iout, message):
    with pytest.raises(MeasureError, match=message):
        settle_us(iout, time=time)


def test_nan_dc_fails():
    with pytest.raises(MeasureError, match="finite"):
        settle_us(np.full(TIME.shape, DC), dc=float("nan"))


def test_end_short_by_a_rounding_is_accepted():
    # wrdata prints nine digits, so the last time point can miss 31 us by a rounding
    time = TIME.copy()
    time[-1] = 31e-6 * (1 - 1e-9)
    assert settle_us(np.full(TIME.shape, DC), time=time) == 0


# POST SCRIPT
def wrdata(path, time, values, names=False):
    lines = [" time            i(vsink)       "] if names else []
    lines += [f" {t: .8e} {v: .8e} " for t, v in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")


def figures(output):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def run_post(root, folder, tramp="1u", script="settle"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2", SIGNOFF_SEED="1")
    environment.pop("SIGNOFF_TRAMP", None)
    if tramp is not None:
        environment["SIGNOFF_TRAMP"] = tramp
    return subprocess.run([sys.executable, f"benches/cmbias/{script}.py"], cwd=root,
                          env=environment, capture_output=True, text=True)


@pytest.fixture
def run_folder(tmp_path):
    # the overshoot case above: 3.6667 us, IOUT back at DC by the end
    wrdata(tmp_path / "ramp.txt", TIME, triangles((2, 2, 1.03)))
    wrdata(tmp_path / "dc.txt", np.linspace(0, 1.5, 151), np.linspace(0, DC, 151), names=True)
    return tmp_path


def test_post_script_prints_its_figures(root, run_folder):
    result = run_post(root, run_folder)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settle_us"] == pytest.approx(3 + 2 / 3, abs=1e-5)
    assert found["iout_final_ua"] == pytest.approx(5)
    assert found["iout_dc_ua"] == pytest.approx(5)


def garble(name, text):
    def apply(folder):
        (folder / name).write_text(text(folder / name))
    return apply


@pytest.mark.parametrize("spoil", [
    lambda folder: (folder / "ramp.txt").unlink(),
    lambda folder: (folder / "dc.txt").unlink(),
    garble("ramp.txt", lambda path: ""),
    garble("dc.txt", lambda path: "\n\n"),
    garble("ramp.txt", lambda path: "".join(path.read_text().splitlines(True)[:2500])),
    garble("ramp.txt", lambda path: path.read_text()[:-12]),
    garble("ramp.txt", lambda path: path.read_text().replace("2.00000000e-05", "2.0000O000e-05")),
    garble("dc.txt", lambda path: path.read_text() + " 1.51000000e+00  nan\n"),
    garble("dc.txt", lambda path: path.read_text().replace("i(vsink)", "i(vsink) i(vdd)")),
], ids=["ramp missing", "dc missing", "ramp empty", "dc blank", "ramp truncated",
        "ramp cut mid-row", "ramp letter O", "dc nan", "dc header"])
def test_post_script_refuses_a_spoiled_folder(root, run_folder, spoil):
    spoil(run_folder)
    result = run_post(root, run_folder)
    assert result.returncode == 1
    assert result.stderr.startswith("settle: ")
    assert "settle_us" not in result.stdout


@pytest.mark.parametrize("tramp", [None, "", "1x", "1meg", "u", "-1u", "0"])
def test_post_script_refuses_a_ramp_length(root, run_folder, tramp):
    result = run_post(root, run_folder, tramp)
    assert result.returncode == 2
    assert "SIGNOFF_TRAMP" in result.stderr


def test_post_script_refuses_a_stalled_dc_run(root, run_folder):
    wrdata(run_folder / "dc.txt", [0, 1.5], [0, 2e-9])
    result = run_post(root, run_folder)
    assert result.returncode == 1
    assert "below 1 uA" in result.stderr


# RESTART POST SCRIPT
# The hold control falls from 1 V to 0 over 1 ns from 3 us, so the switches open at
# 3.0005 us. IOUT is the overshoot case above, delayed by 2 us.
RELEASE = 3.0005e-6


@pytest.fixture
def restart_folder(tmp_path):
    time = np.unique(np.concatenate((np.arange(0, 3401) * STEP, [3.0001e-6, 3.001e-6])))
    hold = np.interp(time, [0, 3e-6, 3.001e-6, 1], [1, 1, 0, 0])
    iout = np.interp(time - RELEASE + RAMP_END, TIME, triangles((2, 2, 1.03)))
    wrdata(tmp_path / "hold.txt", time, hold)
    wrdata(tmp_path / "restart.txt", time, np.where(time < RELEASE, 0.5e-9, iout))
    wrdata(tmp_path / "dc.txt", [0, 1.5], [0, DC])
    return tmp_path


def test_restart_post_script_times_from_the_release(root, restart_folder):
    result = run_post(root, restart_folder, tramp=None, script="restart")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["release_us"] == pytest.approx(3.0005)
    assert found["iout_release_na"] == pytest.approx(0.5)
    assert found["settle_us"] == pytest.approx(3 + 2 / 3, abs=1e-3)


def test_restart_post_script_refuses_a_core_that_conducts_when_held(root, restart_folder):
    path = restart_folder / "restart.txt"
    path.write_text(path.read_text().replace("5.00000000e-10", "1.00000000e-09"))
    result = run_post(root, restart_folder, tramp=None, script="restart")
    assert result.returncode == 1
    assert "iout_release_na = 1\n" in result.stdout
    assert "not below 1 nA" in result.stderr


@pytest.mark.parametrize("hold, message", [
    ([0, 0], "starts at 0 V"),
    ([1, 1], "never released"),
])
def test_restart_post_script_refuses_a_hold_without_a_release(root, restart_folder, hold,
                                                              message):
    wrdata(restart_folder / "hold.txt", [0, 40e-6], hold)
    result = run_post(root, restart_folder, tramp=None, script="restart")
    assert result.returncode == 1
    assert message in result.stderr


# SECOND SIMULATION
# A 1 V ramp of length T into R C with tau = 2 us, read by a 10 uA/V transconductor
# into VSINK. At the end of the ramp the output lags by (tau/T)(1 - exp(-T/tau)) of
# its final value and decays as exp(-x/tau) after it, so it enters the 1% band at
# x = tau ln(100 (tau/T)(1 - exp(-T/tau))) = 2 ln(78.694) = 8.7311 us for T = 1 us.
# A step would give tau ln 100 = 9.2103 us, and timing from the start of the ramp
# 9.7311 us.
RC_DECK = """RC low-pass after a 1 us ramp
V1 in 0 pwl(0 0 1u 1)
R1 in out 2k
C1 out 0 1n
G1 0 sink out 0 10u
VSINK sink 0 0
.control
set num_threads=1
tran 10n 31u 0 10n
wrdata ramp.txt i(vsink)
set wr_vecnames
tran 1u 200u 0 1u
wrdata dc.txt i(vsink)
.endc
.end
"""


def test_rc_low_pass_through_ngspice(root, tmp_path):
    tau, tramp = 2.0, 1.0
    hand = tau * math.log(100 * tau / tramp * (1 - math.exp(-tramp / tau)))
    assert hand == pytest.approx(8.7311, abs=1e-4)

    spice.run(tmp_path, RC_DECK)
    result = run_post(root, tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["iout_dc_ua"] == pytest.approx(10, rel=1e-4)
    assert found["settle_us"] == pytest.approx(hand, rel=0.01)


# INTEGRATION STEP
# On an older core, the trapezoidal rule gave 12.05 us in the startup bench at slow,
# -40 C and 1.2 V after a 1 us ramp, IOUT ringing from one 10 ns step to the next.
# Both benches integrate with gear, and must give the figure of a 1 ns largest step.
FINE_STEP = {
    "startup": ("let largest = 10n", "let largest = 1n"),
    "restart": ("tran 10n $&stop 0 10n", "tran 1n $&stop 0 1n"),
}


@pytest.mark.parametrize("bench", sorted(FINE_STEP))
def test_bench_settles_as_with_a_fine_step(longem, root, tmp_path, bench):
    build = views(longem, root, "designs/cmbias.params.toml", tmp_path)
    folder = build / "benches" / "cmbias"
    settled = {}
    for step, edits in (("10 ns", ()), ("1 ns", [FINE_STEP[bench]])):
        run_bench(root, bench, build, corner="slow", temp=-40, vdd=1.2, edits=edits)
        result = run_post(root, folder, script="settle" if bench == "startup" else bench)
        assert result.returncode == 0, result.stderr
        settled[step] = figures(result.stdout)["settle_us"]
    print(f"{bench}: settle_us {settled['10 ns']} at 10 ns, {settled['1 ns']} at 1 ns")
    assert 0 < settled["1 ns"] < 10
    assert settled["10 ns"] == pytest.approx(settled["1 ns"], abs=0.1)


# PLOT
def test_plot_script_writes_a_png(root, run_folder):
    output = run_folder / "startup.png"
    result = subprocess.run([sys.executable, "doc/plot_startup.py", run_folder, "--tramp", "1u",
                             "--output", output], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == (f"read {run_folder / 'ramp.txt'} and "
                                             f"{run_folder / 'dc.txt'}")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_script_refuses_a_missing_file(root, run_folder):
    (run_folder / "dc.txt").unlink()
    output = run_folder / "startup.png"
    result = subprocess.run([sys.executable, "doc/plot_startup.py", run_folder, "--tramp", "1u",
                             "--output", output], cwd=root, capture_output=True, text=True)
    assert result.returncode == 1
    assert not output.exists()
