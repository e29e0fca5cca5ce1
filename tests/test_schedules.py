# ------------------------------------------------------------------------------
# test_schedules.py   access order of the generated pattern bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_benches  # noqa: E402


def test_order_visits_every_real_row_once_with_both_columns():
    order = gen_benches.pattern_order()
    assert sorted(row for row, _ in order) == list(gen_benches.BENCH_ROWS)
    assert {a0 for _, a0 in order} == {0, 1}
    assert order[:8] == [(0, 0), (1, 0), (3, 1), (2, 1), (4, 0), (5, 0), (7, 1), (6, 1)]


def test_data_toggles_at_every_access_of_a_pass():
    accesses = gen_benches.pattern_schedule()["accesses"]
    edges = [access["edge"] for access in accesses]
    assert edges == list(range(edges[0], edges[0] + len(accesses)))
    for start in range(0, len(accesses), 16):
        block = accesses[start:start + 16]
        assert len({access["op"] for access in block}) == 1
        values = [access["value"] for access in block]
        assert all(first != second for first, second in zip(values, values[1:]))


def test_reads_follow_the_other_value_on_the_same_column():
    reads = [access for access in gen_benches.pattern_schedule()["accesses"] if access["op"] == "read"]
    opposite = sum(1 for before, after in zip(reads, reads[1:])
                   if before["a0"] == after["a0"] and before["value"] != after["value"])
    # every other read in both passes, the first read of each pass aside
    assert opposite == 16


def test_written_cells_start_at_the_inverse():
    schedule = gen_benches.pattern_schedule()
    first_pass = [access for access in schedule["accesses"] if access["op"] == "write"][:16]
    for access in first_pass:
        for bit in gen_benches.BENCH_BITS:
            key = f"{access['row']},{gen_benches.column(bit, access['a0'])}"
            assert schedule["start"][key] == 1 - access["value"]
