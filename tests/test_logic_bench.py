import subprocess

import numpy as np
import pytest

import mode_logic
from conftest import ROOT
from model.control import fields
from spicerun import BenchError

T = 1 / mode_logic.REFERENCE


def packed(**values):
    """Packed outputs by the library's bit positions."""
    places = {"band": 0, "icp": 6, "cpen": 12, "force": 13, "fsel": 14, "en": 16, "locked": 17, "lol": 18, "error": 19}
    return sum(value << places[name] for name, value in values.items())


def status_of(outputs, code, state=8):
    out = fields(outputs)
    return (state | code << 4 | out["band"] << 8 | out["icp"] << 14 | out["locked"] << 20 | out["lol"] << 21
            | out["error"] << 22)


# CORNERS

def test_corners_read_from_the_limits_file():
    corners = mode_logic.read_corners()
    assert list(corners) == ["tt", "ss", "ff"]
    assert (corners["ss"].vdd, corners["ss"].rscale) == (0.665, 1.2)
    assert (corners["ff"].vdd, corners["ff"].cscale) == (0.735, 0.8)


def test_missing_corner_table_fails(tmp_path):
    with pytest.raises(BenchError):
        mode_logic.read_corners(tmp_path / "nothing.toml")


@pytest.mark.parametrize("text", ["[[corner]\nname = 'tt'\n", "kind = 'models'\n",
                                  "[[corner]]\nname = 'tt'\nvdd = 0.7\ntemp = 25\n",
                                  "[[corner]]\nname = 'tt'\nvdd = 'x'\ntemp = 25\n"
                                  "params = { rscale = 1.0, cscale = 1.0 }\n"])
def test_garbled_corner_table_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(BenchError):
        mode_logic.read_corners(path)


def test_corner_table_without_ff_fails(tmp_path):
    text = (ROOT / "signoff" / "mamvo.limits.toml").read_text().replace('name = "ff"', 'name = "fs"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match="ff"):
        mode_logic.read_corners(path)


# STATED RINGS

def table_at(speed, vdd=0.7, span=mode_logic.SPAN):
    return mode_logic.band_table(mode_logic.plan_ring(vdd, 25.0, speed, span), vdd)


def test_plan_ring_has_the_plan_figures():
    table = table_at(1.0)
    assert table[0, 1] == pytest.approx(6.1e9, rel=1e-6)
    assert table[63, 1] == pytest.approx(2.5e9, rel=1e-6)
    # 30% of f over the window, so 3 GHz/V near 4 GHz at 0.7 V
    gain = (table[23, 2] - table[23, 0]) / (0.18 * 0.7)
    assert gain / table[23, 1] == pytest.approx(0.30 / 0.4, rel=0.01)
    assert mode_logic.check_plan(table) == []
    assert table_at(1.25)[63, 1] == pytest.approx(1.25 * 2.5e9, rel=1e-6)


@pytest.mark.parametrize("speed", [0.7, 1.5])
def test_ring_that_misses_the_cover_is_refused(speed):
    assert any("covers" in problem for problem in mode_logic.check_plan(table_at(speed)))


def test_coarse_steps_are_refused():
    table = table_at(1.0)
    table[10:, :] *= 0.96
    assert any("steps" in problem for problem in mode_logic.check_plan(table))


# EXPECTATIONS

@pytest.mark.parametrize("target, band", [(4.0e9, 1), (3.6e9, 2), (4.9e9, 0), (2.0e9, 2)])
def test_nearest_band_in_both_orders(target, band):
    middle = np.array([5.0e9, 4.2e9, 3.5e9])
    assert mode_logic.nearest_bands(middle, target) == [band]
    # the same answer with the table reversed
    assert mode_logic.nearest_bands(middle[::-1], target) == [2 - band]


def test_bands_within_one_count_are_both_nearest():
    middle = np.array([4.1e9, 4.0e9 + 20e6, 4.0e9 - 18e6, 3.9e9])
    assert mode_logic.nearest_bands(middle, 4.0e9) == [1, 2]
    middle[1] = 4.0e9 + 24e6
    assert mode_logic.nearest_bands(middle, 4.0e9) == [2]


def test_expected_code_from_the_gain():
    # 3 GHz/V at 0.7 V is the reference gain: ICP0 at N = 16, scaled by N/16, halved by a doubled gain
    row = np.array([4.0e9 - 3e9 * 0.09 * 0.7, 4.0e9, 4.0e9 + 3e9 * 0.09 * 0.7])
    assert mode_logic.expected_code(row, 0.7, 16.0) == pytest.approx(28.0)
    assert mode_logic.expected_code(row, 0.7, 19.2) == pytest.approx(28 * 1.2)
    doubled = 4.0e9 + 2 * (row - 4.0e9)
    assert mode_logic.expected_code(doubled, 0.7, 16.0) == pytest.approx(14.0)


def test_targets_outside_the_cover():
    table = table_at(1.0)
    targets = mode_logic.out_of_cover_targets(table)
    assert targets["slow"] == pytest.approx(0.9 * table[63, 0])
    assert targets["fast"] == pytest.approx(1.1 * table[0, 2])
    assert mode_logic.posed_ratio(2.0e9) == 9
    assert mode_logic.posed_ratio(7.0e9) == 25
    assert mode_logic.posed_ratio(4.0e9) == 16


@pytest.mark.parametrize("deficit, started", [(320.0, True), (300.0, True), (160.0, False), (640.0, False),
                                              (-320.0, False), (np.nan, False)])
def test_spread_reads_against_the_triangle(deficit, started):
    assert mode_logic.spread_started(deficit, 320.0) == started


# SLIPS

def edges_with(errors, match=4):
    """DIVCLK edge times with edge k at REF edge k + match plus errors[k] of a REF cycle."""
    return (np.arange(len(errors)) + match + np.asarray(errors, float)) * T


def test_slow_ring_slips_where_a_ref_edge_passes_its_partner():
    errors = np.concatenate([np.zeros(300), 0.003 * np.arange(1, 801)])
    slips = mode_logic.first_slips(edges_with(errors), 0.0, T, 300, 200)
    # the error reaches 1 at the 334th edge after the hold: REF edge 300 + 333 + 4 + 1 comes before it
    first = 300 + int(np.ceil(1 / 0.003)) - 1
    assert slips[0] == first + 4 + 1
    assert len(slips) == 2


def test_fast_ring_slips_where_a_divclk_edge_passes_its_partner():
    errors = np.concatenate([np.zeros(300), -0.01 * np.arange(1, 251)])
    times = edges_with(errors)
    slips = mode_logic.first_slips(times, 0.0, T, 300, 200)
    edge = 300 + 100 - 1
    assert slips[0] == int(np.ceil(times[edge] / T))
    assert len(slips) == 2 and slips[1] > slips[0]


def test_no_drift_no_slip():
    errors = 0.06 * np.sin(np.arange(1000))
    assert mode_logic.first_slips(edges_with(errors), 0.0, T, 500, 200) == []


@pytest.mark.parametrize("start, before", [(100, 200), (5000, 200)])
def test_short_edge_record_fails(start, before):
    with pytest.raises(BenchError):
        mode_logic.first_slips(edges_with(np.zeros(1000)), 0.0, T, start, before)


def test_unkept_edge_fails():
    times = edges_with(np.zeros(1000))
    times[700] = np.nan
    with pytest.raises(BenchError):
        mode_logic.first_slips(times, 0.0, T, 500, 200)


# CHECKS

def drift_record(flag, slips=(1471, 1968), rises=1, end=True):
    return {"flag": flag, "slips": list(slips), "held": 1000, "lol_rises": rises, "lol_end": end}


def test_flag_before_the_first_slip_passes():
    assert mode_logic.check_drift(drift_record(1471), -0.002) == []
    assert mode_logic.check_drift(drift_record(1400), -0.002) == []


@pytest.mark.parametrize("record", [drift_record(1474), drift_record(None), drift_record(1471, rises=2),
                                    drift_record(1471, end=False), drift_record(1970)])
def test_late_or_missing_flag_fails(record):
    assert mode_logic.check_drift(record, -0.002)


def test_one_percent_flag_past_2000_cycles_fails():
    assert mode_logic.check_drift(drift_record(3100, slips=()), 0.01)
    assert mode_logic.check_drift(drift_record(2900, slips=()), 0.01) == []
    assert mode_logic.check_drift(drift_record(3100, slips=()), -0.001) == []


def cold_record(**changes):
    record = {"error": False, "band": 23, "icp": 28, "lock": 12000, "spreading": True, "deficit": 320.0,
              "spread_area": 320.0, "lol_rises": 0, "locked_cycles": mode_logic.LOCKED_CYCLES}
    return record | changes


def test_good_cold_start_passes():
    assert mode_logic.check_cold_start(cold_record(), [23], 28.4) == []
    assert mode_logic.check_cold_start(cold_record(icp=29), [22, 23], 28.1) == []


@pytest.mark.parametrize("changes", [{"band": 24}, {"icp": 30}, {"icp": 26}, {"lock": None}, {"spreading": False},
                                     {"lol_rises": 1}, {"locked_cycles": 999_999}, {"error": True, "code_status": 4}])
def test_bad_cold_start_fails(changes):
    assert len(mode_logic.check_cold_start(cold_record(**changes), [23], 28.4)) == 1


def test_wrong_neighbour_fails():
    assert mode_logic.check_band({"error": False, "band": 22}, [22]) == []
    assert mode_logic.check_band({"error": False, "band": 23}, [22])


def error_record(code=2, after=9800, **outputs):
    values = {"band": 63, "icp": 28, "cpen": 0, "force": 1, "fsel": 0, "en": 1, "locked": 0, "lol": 0, "error": 1}
    out = packed(**(values | outputs))
    return {"error": True, "cycles": after, "error_at": after, "code_status": code, "state": 8, "outputs": out,
            "status": status_of(out, code)}


def test_error_state_with_its_code_passes():
    assert mode_logic.check_error(error_record(), mode_logic.RANGE, mode_logic.CALIBRATION_BOUND) == []


@pytest.mark.parametrize("record", [error_record(code=0), error_record(code=3), error_record(after=11600),
                                    error_record(cpen=1), error_record(fsel=1), error_record(en=0),
                                    {"error": False, "cycles": 40000}])
def test_bad_error_state_fails(record):
    assert mode_logic.check_error(record, mode_logic.RANGE, mode_logic.CALIBRATION_BOUND)


def test_status_that_disagrees_with_the_outputs_fails():
    record = error_record()
    record["status"] ^= 1 << 8
    assert mode_logic.check_error(record, mode_logic.RANGE, mode_logic.CALIBRATION_BOUND)


def reset_outputs(**changes):
    values = {"band": 32, "icp": 28, "cpen": 0, "force": 1, "fsel": 0, "en": 0, "locked": 0, "lol": 0, "error": 0}
    return packed(**(values | changes))


def test_clean_second_calibration_passes():
    clean = {"band": 23, "icp": 28}
    record = {"error": False, "band": 23, "icp": 28, "lock": 12000, "lol_rises": 0}
    assert mode_logic.check_recalibration(record, clean, reset_outputs()) == []
    assert mode_logic.check_recalibration(record | {"band": 24}, clean, reset_outputs())
    assert mode_logic.check_recalibration(record | {"lock": None}, clean, reset_outputs())
    assert mode_logic.check_recalibration(record, clean, reset_outputs(en=1))
    assert mode_logic.check_recalibration(record, clean, reset_outputs(band=23))


def test_register_mismatch_is_listed():
    accesses = [("0x04 written 0xffffffff", 0x1F, 0x1F), ("0x28 reserved", 0x1, 0x0)]
    assert mode_logic.check_registers(accesses) == ["0x28 reserved: read 0x00000001, wanted 0x00000000"]


# THROUGH THE LOGIC

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    done = subprocess.run(["make", "-s", "model-lib", "netlists"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-500:]
    program = mode_logic.build_error_test(tmp_path_factory.mktemp("error"))
    bench = mode_logic.Bench(mode_logic.read_corners(), error_program=program)
    bench.tables = {name: mode_logic.band_table(bench.loop(name).ring, cor.vdd) for name, cor in bench.corners.items()}
    return bench


def test_calibration_at_tt_finds_the_table_band(bench):
    from model import control
    record = mode_logic.calibrate(control.Run(bench.loop("tt")), 16.0, 25.0)
    bands = mode_logic.nearest_bands(bench.tables["tt"][:, 1], 4.0e9)
    assert mode_logic.check_band(record, bands) == []
    assert abs(record["icp"] - mode_logic.expected_code(bench.tables["tt"][bands[0]], 0.7, 16.0)) <= 1
    # the same record against a wrong band fails
    assert mode_logic.check_band(record, [bands[0] + 1])


def test_registers_read_back(bench):
    assert mode_logic.registers() == []


def test_target_outside_the_cover_is_a_range_error(bench):
    assert mode_logic.outside_cover(bench) == []


# ERROR STATE IN ICARUS

@pytest.mark.parametrize("log, values", [
    ("error_cycles = 9800\nstatus = 4669224\nerror_unknown = 0\nBENCH DONE\n", (9800, 4669224, 0)),
    ("unknown or high-impedance: bit 3\nerror_cycles = -1\nstatus = 7\nerror_unknown = 1\nBENCH DONE\n", (-1, 7, 1))])
def test_error_log_reads(log, values):
    result = mode_logic.read_error_log(log)
    assert (result["error_cycles"], result["status"], result["error_unknown"]) == values


@pytest.mark.parametrize("log", ["", "error_cycles = 9800\nstatus = 1\nerror_unknown = 0\n",
                                 "error_cycles = 9800\nstatus = x\nerror_unknown = 0\nBENCH DONE\n",
                                 "error_cycles = 1\nerror_cycles = 2\nstatus = 1\nerror_unknown = 0\nBENCH DONE\n",
                                 "error_cycles = 9800\nstatus = 1\nerror_unknown = -2\nBENCH DONE\n"])
def test_garbled_error_log_fails(log):
    with pytest.raises(BenchError):
        mode_logic.read_error_log(log)


@pytest.mark.parametrize("result, failures", [({"error_cycles": 9800, "status": 8 | 2 << 4, "error_unknown": 0}, 0),
                                              ({"error_cycles": -1, "status": 7, "error_unknown": 0}, 1),
                                              ({"error_cycles": 9800, "status": 8 | 3 << 4, "error_unknown": 0}, 1),
                                              ({"error_cycles": 12000, "status": 8 | 2 << 4, "error_unknown": 0}, 1),
                                              ({"error_cycles": 9800, "status": 8 | 2 << 4, "error_unknown": 2}, 1)])
def test_four_state_check(result, failures):
    assert len(mode_logic.check_four_state(result, mode_logic.RANGE, mode_logic.CALIBRATION_BOUND)) == failures


def test_icarus_range_error_known(tmp_path):
    program = mode_logic.build_error_test(tmp_path)
    table = table_at(1.0)
    result = mode_logic.error_test(program, table, 9.0, 20000)
    assert mode_logic.check_four_state(result, mode_logic.RANGE, mode_logic.CALIBRATION_BOUND) == []
    # a target inside the cover calibrates with no error
    assert mode_logic.error_test(program, table, 16.0, 20000)["error_cycles"] == -1


def test_icarus_finds_an_unknown_tap_select(tmp_path):
    """The trim drives FSEL unknown when disabled: the error state then holds unknown bits."""
    broken = []
    for path in mode_logic.RTL:
        text = path.read_text()
        if path.name == "mamvo_bwtrim.sv":
            text = text.replace("        state <= IDLE;\n        fsel  <= TAP_MID;",
                                "        state <= IDLE;\n        fsel  <= 2'bxx;")
            assert "2'bxx" in text
        copy = tmp_path / path.name
        copy.write_text(text)
        broken.append(copy)
    program = mode_logic.build_error_test(tmp_path, broken)
    result = mode_logic.error_test(program, table_at(1.0), 9.0, 20000)
    assert result["error_unknown"] == 2
    assert mode_logic.check_four_state(result, mode_logic.RANGE, mode_logic.CALIBRATION_BOUND)
