# ----------------------------------------------------------------------------
# test_figures.py   known answers for the bench figure script
# ----------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402

VDD = 1.8
HALF = 90.9e-9
FIRST = 8
SAMPLES = 64


BOOST = 2.9
OPENING = 0.8e-9


# ---------------------------------------------------------------- synthetic record
def switch_gate(position, opening):
    """Shared-switch gate: low from the opening after each edge to edge + 4 ns."""
    if position < 0:
        return BOOST
    since = (position - math.floor(position)) * HALF
    return 0.0 if opening <= since < 4e-9 else BOOST


def ramp_record(code_of_sample, step=0.2e-9, edges=FIRST + SAMPLES + 3, valid_from=0.0,
                vid_delay=20e-9, opening=OPENING):
    """A clean clock, a code-centre staircase and codes from code_of_sample(k, vid)."""
    start = 20.25e-9
    end = start + edges * HALF
    times, clock, vid, codes, valid, gate = [], [], [], [], [], []
    t = 0.0
    while t <= end:
        position = (t - start) / HALF
        clock.append(VDD if position >= 0 and int(math.floor(position)) % 2 == 0 else 0.0)
        gate.append(switch_gate(position, opening))
        index = int(math.floor(position - vid_delay / HALF)) + 1 - FIRST if position >= 0 else -FIRST
        level = min(max(index, 0), SAMPLES - 1)
        vid.append(-0.5 + (level + 0.5) / 64)
        read = int(math.floor(position)) - 2 - FIRST if position >= 0 else -1
        read_level = min(max(read, 0), SAMPLES - 1)
        codes.append(code_of_sample(read_level, -0.5 + (read_level + 0.5) / 64))
        valid.append(VDD if t >= valid_from else 0.0)
        times.append(t)
        t += step
    columns = {"time": times, "clk": clock, "vid": vid, "valid": valid, "ps_bst": gate,
               "code_ch": [0.0] * len(times)}
    for bit in range(6):
        columns["code%d" % bit] = [VDD if (c >> bit) & 1 else 0.0 for c in codes]
    return columns


def write_table(path, columns):
    names = ["time", "clk", "vid", "ps_bst", "code5", "code4", "code3", "code2", "code1", "code0",
             "code_ch", "valid"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for i in range(len(columns["time"])):
            handle.write(" ".join("%.9e" % columns[n][i] for n in names) + "\n")


# ---------------------------------------------------------------- ramp
def test_ideal_quantizer_has_no_error():
    columns = ramp_record(lambda k, vid: figures.ideal_code(vid))
    result = figures.ramp_figures(columns, FIRST, SAMPLES, VDD)
    assert result["max_error_lsb"] == 0
    assert result["codes_off"] == 0


def test_one_code_off_is_found_in_both_directions():
    for sign in (1, -1):
        columns = ramp_record(lambda k, vid: figures.ideal_code(vid) + (sign * 2 if k == 40 else 0))
        result = figures.ramp_figures(columns, FIRST, SAMPLES, VDD)
        assert result["max_error_lsb"] == 2
        assert result["worst_sample"] == 40
        assert result["codes_off"] == 1


def test_worst_is_kept_whichever_comes_first():
    early = ramp_record(lambda k, vid: figures.ideal_code(vid) + {5: 1, 50: 3}.get(k, 0))
    late = ramp_record(lambda k, vid: figures.ideal_code(vid) + {5: 3, 50: 1}.get(k, 0))
    assert figures.ramp_figures(early, FIRST, SAMPLES, VDD)["worst_sample"] == 50
    assert figures.ramp_figures(late, FIRST, SAMPLES, VDD)["worst_sample"] == 5


def test_double_gain_is_caught():
    columns = ramp_record(lambda k, vid: figures.ideal_code(2 * vid))
    assert figures.ramp_figures(columns, FIRST, SAMPLES, VDD)["max_error_lsb"] >= 16


def test_inverted_code_is_caught():
    columns = ramp_record(lambda k, vid: figures.ideal_code(-vid))
    assert figures.ramp_figures(columns, FIRST, SAMPLES, VDD)["max_error_lsb"] >= 32


def test_code_one_sample_late_is_off_by_one_everywhere():
    columns = ramp_record(lambda k, vid: figures.ideal_code(vid - 1 / 64) if k > 0 else 0)
    result = figures.ramp_figures(columns, FIRST, SAMPLES, VDD)
    assert result["max_error_lsb"] == 1
    assert result["codes_off"] == SAMPLES - 1


def test_sample_is_taken_at_the_switch_opening():
    on_time = ramp_record(lambda k, vid: figures.ideal_code(vid), vid_delay=1e-9, opening=0.8e-9)
    assert figures.ramp_figures(on_time, FIRST, SAMPLES, VDD)["max_error_lsb"] == 0
    late = ramp_record(lambda k, vid: figures.ideal_code(vid), vid_delay=1e-9, opening=1.2e-9)
    assert figures.ramp_figures(late, FIRST, SAMPLES, VDD)["codes_off"] >= SAMPLES - 2


def test_missing_switch_gate_fails():
    columns = ramp_record(lambda k, vid: figures.ideal_code(vid))
    del columns["ps_bst"]
    with pytest.raises(figures.DataError):
        figures.ramp_figures(columns, FIRST, SAMPLES, VDD)


def test_invalid_codes_fail():
    columns = ramp_record(lambda k, vid: figures.ideal_code(vid), valid_from=3e-6)
    with pytest.raises(figures.DataError):
        figures.ramp_figures(columns, FIRST, SAMPLES, VDD)


def test_short_record_fails():
    columns = ramp_record(lambda k, vid: figures.ideal_code(vid), edges=FIRST + 30)
    with pytest.raises(figures.DataError):
        figures.ramp_figures(columns, FIRST, SAMPLES, VDD)


def test_missing_vector_fails():
    columns = ramp_record(lambda k, vid: figures.ideal_code(vid))
    del columns["valid"]
    with pytest.raises(figures.DataError):
        figures.ramp_figures(columns, FIRST, SAMPLES, VDD)


# ---------------------------------------------------------------- files
def test_table_round_trip(tmp_path):
    path = tmp_path / "ramp.dat"
    write_table(path, ramp_record(lambda k, vid: figures.ideal_code(vid), step=1e-9))
    columns = figures.read_table(str(path))
    assert figures.ramp_figures(columns, FIRST, SAMPLES, VDD)["max_error_lsb"] == 0


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "ramp.dat"
    write_table(path, ramp_record(lambda k, vid: figures.ideal_code(vid), step=1e-9))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(figures.DataError):
        figures.read_table(str(path))


def test_truncated_line_fails(tmp_path):
    path = tmp_path / "ramp.dat"
    write_table(path, ramp_record(lambda k, vid: figures.ideal_code(vid), step=1e-9))
    with open(path, "a") as handle:
        handle.write("1.0e-6 0.0 0.1\n")
    with pytest.raises(figures.DataError):
        figures.read_table(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.DataError):
        figures.read_table(str(tmp_path / "none.dat"))


def test_command_prints_nothing_on_missing_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert figures.main(["ramp"]) == 1
    assert "=" not in capsys.readouterr().out


# ---------------------------------------------------------------- wake-up
def wake_record(vid_level, t_en, t_valid, code_of_edge, edges=22, step=0.5e-9, valid_drop=None):
    start = 20.25e-9
    times, clock, en, vid, valid, codes, gate = [], [], [], [], [], [], []
    t = 0.0
    while t <= start + edges * HALF:
        position = (t - start) / HALF
        edge = int(math.floor(position)) if position >= 0 else -1
        clock.append(VDD if position >= 0 and edge % 2 == 0 else 0.0)
        gate.append(switch_gate(position, OPENING))
        en.append(VDD if t >= t_en else 0.0)
        vid.append(vid_level)
        is_valid = t >= t_valid and (valid_drop is None or t < valid_drop)
        valid.append(VDD if is_valid else 0.0)
        codes.append(code_of_edge(edge) if is_valid else 0)
        times.append(t)
        t += step
    columns = {"time": times, "clk": clock, "en": en, "vid": vid, "valid": valid, "ps_bst": gate}
    for bit in range(6):
        columns["code%d" % bit] = [VDD if (c >> bit) & 1 else 0.0 for c in codes]
    return columns


def test_wake_time_is_enable_to_valid():
    ideal = figures.ideal_code(0.3672)
    columns = wake_record(0.3672, 400e-9, 780e-9, lambda edge: ideal)
    result = figures.wake_figures(columns, VDD)
    assert result["wake_ns"] == pytest.approx(380, abs=1)
    assert result["max_error_lsb"] == 0


def test_wake_accepts_one_lsb_and_refuses_two():
    ideal = figures.ideal_code(-0.4766)
    one_off = wake_record(-0.4766, 400e-9, 780e-9, lambda edge: ideal + (1 if edge == 15 else 0))
    assert figures.wake_figures(one_off, VDD)["max_error_lsb"] == 1
    ideal = figures.ideal_code(0.3672)
    for sign in (1, -1):
        two_off = wake_record(0.3672, 400e-9, 780e-9, lambda edge: ideal + (2 * sign if edge == 15 else 0))
        result = figures.wake_figures(two_off, VDD)
        assert result["max_error_lsb"] == 2
        assert "wake_ns" not in result


def test_wake_fails_when_valid_never_rises_or_drops():
    ideal = figures.ideal_code(0.3672)
    with pytest.raises(figures.DataError):
        figures.wake_figures(wake_record(0.3672, 400e-9, 5e-6, lambda edge: ideal), VDD)
    with pytest.raises(figures.DataError):
        figures.wake_figures(wake_record(0.3672, 400e-9, 780e-9, lambda edge: ideal, valid_drop=1.5e-6), VDD)


def test_wake_fails_on_too_few_codes():
    ideal = figures.ideal_code(0.3672)
    with pytest.raises(figures.DataError):
        figures.wake_figures(wake_record(0.3672, 400e-9, 1.8e-6, lambda edge: ideal), VDD)


# ---------------------------------------------------------------- burst
def burst_record(code_of_edge, valid_windows, en_windows, edges=50):
    start = 20.25e-9
    step = 0.5e-9
    vid_level = 0.3672
    times, clock, en, vid, valid, codes, gate = [], [], [], [], [], [], []
    t = 0.0
    while t <= start + edges * HALF:
        position = (t - start) / HALF
        edge = int(math.floor(position)) if position >= 0 else -1
        clock.append(VDD if position >= 0 and edge % 2 == 0 else 0.0)
        gate.append(switch_gate(position, OPENING))
        en.append(VDD if any(a <= t < b for a, b in en_windows) else 0.0)
        vid.append(vid_level)
        is_valid = any(a <= t < b for a, b in valid_windows)
        valid.append(VDD if is_valid else 0.0)
        codes.append(code_of_edge(edge) if is_valid else 0)
        times.append(t)
        t += step
    columns = {"time": times, "clk": clock, "en": en, "vid": vid, "valid": valid, "ps_bst": gate,
               "supply": [1e-3 if level > 0 else 0.1e-6 for level in en]}
    for bit in range(6):
        columns["code%d" % bit] = [VDD if (c >> bit) & 1 else 0.0 for c in codes]
    return columns


EN_WINDOWS = [(100e-9, 2.2e-6), (3.4e-6, 1.0)]


def test_second_wake_is_second_enable_to_valid():
    ideal = figures.ideal_code(0.3672)
    columns = burst_record(lambda edge: ideal, [(650e-9, 2.25e-6), (3.9e-6, 1.0)], EN_WINDOWS)
    result = figures.burst_figures(columns, VDD)
    assert result["wake2_ns"] == pytest.approx(500, abs=1)
    assert result["max_error_lsb"] == 0


def test_burst_fails_when_valid_stays_high():
    ideal = figures.ideal_code(0.3672)
    columns = burst_record(lambda edge: ideal, [(650e-9, 1.0)], EN_WINDOWS)
    with pytest.raises(figures.DataError):
        figures.burst_figures(columns, VDD)


def test_burst_miss_prints_the_error_and_no_wake_time():
    ideal = figures.ideal_code(0.3672)
    columns = burst_record(lambda edge: ideal + (2 if edge == 46 else 0),
                           [(650e-9, 2.25e-6), (3.9e-6, 1.0)], EN_WINDOWS)
    result = figures.burst_figures(columns, VDD)
    assert result["max_error_lsb"] == 2
    assert "wake2_ns" not in result


def test_burst_charge_and_off_current():
    ideal = figures.ideal_code(0.3672)
    columns = burst_record(lambda edge: ideal, [(650e-9, 2.25e-6), (3.9e-6, 1.0)], EN_WINDOWS)
    result = figures.burst_figures(columns, VDD)
    assert result["burst_nc"] == pytest.approx(2.1, abs=0.002)
    assert result["off_ua"] == pytest.approx(0.1, abs=0.001)


def test_integral_outside_the_record_fails():
    with pytest.raises(figures.DataError):
        figures.integral([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
