import random
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import band_search  # noqa: E402
import logic  # noqa: E402
import trim_sim  # noqa: E402


def random_band(generator):
    """A band with its own top, bank unit, bit weights (MIM spread) and tuning span."""
    top = generator.uniform(2480.0, 2800.0)
    unit = generator.uniform(0.018, 0.036)
    weights = [weight * generator.uniform(0.9, 1.1) for weight in (1, 2, 4, 8)]
    ratio = generator.uniform(0.86, 0.94)
    rows = []
    for code in range(16):
        units = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        fast = top / (1 + unit * units) ** 0.5
        rows.append((code, fast * ratio * generator.uniform(0.99, 1.01), fast))
    return rows


def tables(count, seed=2441):
    """Random bands that no guard reading falls within the count resolution of."""
    generator = random.Random(seed)
    found = []
    while len(found) < count:
        rows = random_band(generator)
        if not trim_sim.near_guard(rows):
            found.append(rows)
    return found


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim")
    return folder, trim_sim.compile_bench(str(folder), "trim_tb", logic.TESTBENCH)


def trim_in_icarus(testbench, name, rows):
    folder, vvp_file = testbench
    table = folder / (name + ".table")
    trim_sim.write_table(table, rows, name)
    code, fail = trim_sim.mirror(rows)
    figures, _, problems = trim_sim.simulate(
        str(folder), vvp_file, name, [f"band_table={table}", f"expect_code={code}", f"expect_fail={fail}"])
    return (int(figures["code"]), int(figures["fail"])), (code, fail), figures, problems


# the mirror and zt_trim on the same tables

@pytest.mark.parametrize("index", range(12))
def test_random_bands_give_the_mirror_code(testbench, index):
    rows = tables(12)[index]
    chosen, mirrored, figures, problems = trim_in_icarus(testbench, f"random{index}", rows)
    assert chosen == mirrored
    assert figures["failures"] == 0, problems


def test_random_bands_reach_both_verdicts_and_several_codes():
    results = [trim_sim.mirror(rows) for rows in tables(12)]
    assert {fail for _, fail in results} == {0, 1}
    assert len({code for code, _ in results}) >= 4


@pytest.mark.parametrize("corner", logic.CORNER_TABLES)
def test_transistor_bands_give_the_mirror_code(testbench, corner):
    rows = trim_sim.read_table(Path(trim_sim.ROOT) / "tests" / "cases" / f"band_{corner}.table")
    chosen, mirrored, figures, problems = trim_in_icarus(testbench, f"transistors_{corner}", rows)
    assert chosen == mirrored
    assert figures["failures"] == 0, problems


def test_band_with_short_bit_3_gives_the_mirror_code(testbench):
    rows = logic.placed(5, 2555, 2300, weights=(1, 2, 4, 4))
    chosen, mirrored, figures, _ = trim_in_icarus(testbench, "short_bit_3", rows)
    assert chosen == mirrored == (9, 0)


# helpers

def test_placed_band_puts_the_code_where_asked():
    rows = logic.placed(6, 2538.0, 2290.0)
    assert rows[6][1:] == pytest.approx((2290.0, 2538.0))
    assert all(fast > next_fast for (_, _, fast), (_, _, next_fast) in zip(rows, rows[1:]))


def test_mirror_searches_the_fast_column():
    rows = logic.placed(6, 2555.0, 2300.0)
    assert trim_sim.ends(rows)[0][6] == pytest.approx(2555.0)
    assert trim_sim.mirror(rows) == (6, 0)
    # the same band with its columns swapped has no code that reaches the high guard at 1.5 V
    assert trim_sim.mirror([(code, fast, slow) for code, slow, fast in rows]) == (0, 1)


def test_mirror_on_a_known_band():
    rows = logic.placed(6, 2555.0, 2300.0)
    assert trim_sim.mirror(rows) == (6, 0)
    assert trim_sim.mirror(rows, dead_last_window=True) == (6, 1)
    assert trim_sim.mirror(logic.placed(0, 2520.0, 2270.0)) == (0, 1)
    assert trim_sim.mirror(logic.placed(6, 2550.0, band_search.LOW_GUARD_MHZ + 2)) == (6, 1)


def test_near_guard_names_only_what_the_trim_reads():
    rows = logic.placed(6, band_search.HIGH_GUARD_MHZ + 1.0, 2290.0)
    assert trim_sim.near_guard(rows) == [(6, 1.5, band_search.HIGH_GUARD_MHZ + 1.0)]
    rows = logic.placed(6, 2555.0, band_search.LOW_GUARD_MHZ - 1.0)
    assert trim_sim.near_guard(rows) == [(6, 0.3, band_search.LOW_GUARD_MHZ - 1.0)]
    rows = logic.placed(6, 2555.0, 2300.0)
    rows[12] = (12, band_search.LOW_GUARD_MHZ, 2400.0)
    assert trim_sim.near_guard(rows) == []


def test_table_round_trip(tmp_path):
    rows = logic.placed(3, 2560.0, 2310.0)
    trim_sim.write_table(tmp_path / "band.table", rows, "round trip")
    read = trim_sim.read_table(tmp_path / "band.table")
    assert [code for code, _, _ in read] == list(range(16))
    assert [mhz for row in read for mhz in row[1:]] == pytest.approx([mhz for row in rows for mhz in row[1:]], abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("", "missing"),
    ("0 2500 2300\n", "missing"),
    ("".join(f"{code} 2500 2300\n" for code in range(15)) + "14 2500 2300\n", "repeated"),
    ("".join(f"{code} 2500 2300\n" for code in range(15)) + "15 2500\n", "not a code"),
    ("".join(f"{code} 2500 2300\n" for code in range(15)) + "15 2500 -1\n", "positive"),
    ("".join(f"{code} 2500 2300\n" for code in range(15)) + "15 abc 2300\n", "not a code"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "bad.table"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        trim_sim.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        trim_sim.read_table(tmp_path / "none.table")


# what must fail

def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError, match="iverilog and vvp"):
        trim_sim.tools()


def test_run_that_stops_early_fails(testbench):
    folder, vvp_file = testbench
    with pytest.raises(RuntimeError, match="did not finish"):
        trim_sim.simulate(str(folder), vvp_file, "no_table", ["expect_code=0", "expect_fail=0"])


def test_run_that_never_prints_finished_fails(tmp_path):
    source = tmp_path / "quiet.sv"
    source.write_text("module quiet; initial begin $display(\"failures = 0\"); $finish; end endmodule\n")
    iverilog, _ = trim_sim.tools()
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "quiet.vvp"), str(source)], check=True)
    with pytest.raises(RuntimeError, match="did not finish"):
        trim_sim.simulate(str(tmp_path), str(tmp_path / "quiet.vvp"), "quiet", [])
