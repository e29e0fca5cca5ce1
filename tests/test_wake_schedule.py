# ------------------------------------------------------------------------------
# test_wake_schedule.py   power-down order and checks of the wake bench
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402


@pytest.fixture(scope="module")
def wake():
    return gen_benches.wake_schedule()


def pd_high(schedule, edge):
    """PD as the sequencer samples it at edge k, k + 1 cycles from zero."""
    return any(start < edge + 1 < end for start, end in schedule["pd"])


def pd_edges(schedule):
    """Edges that sample PD high after low (e) and low after high."""
    entries, falls = [], []
    for edge in range(1, schedule["edges"]):
        before, now = pd_high(schedule, edge - 1), pd_high(schedule, edge)
        if now and not before:
            entries.append(edge)
        if before and not now:
            falls.append(edge)
    return entries, falls


def release_edges(schedule):
    """The first release waits for the reset synchroniser, the second is the
    edge that samples PD low after the entry."""
    reset_end = schedule["reset"][-1][1]
    first = gen_benches.first_access(reset_end) - 2
    _, falls = pd_edges(schedule)
    return [first] + [edge for edge in falls if edge > first]


# ==== Order ====================================================================
def test_entry_on_the_edge_of_a_write(wake):
    entries, _ = pd_edges(wake)
    assert len(entries) == 1
    writes = [access for access in wake["accesses"] if access["edge"] == entries[0]]
    assert [access["op"] for access in writes] == ["write"]


def test_two_releases_each_with_its_first_access_at_r_plus_2(wake):
    releases = release_edges(wake)
    assert len(releases) == 2 and releases == wake["releases"]
    assert not pd_high(wake, releases[0])
    edges = sorted(access["edge"] for access in wake["accesses"])
    for release in releases:
        after = [edge for edge in edges if edge > release]
        assert after and after[0] == release + 2


def test_park_lasts_six_edges(wake):
    entries, _ = pd_edges(wake)
    assert wake["releases"][1] - entries[0] == 6


def test_reset_pulsed_while_parked(wake):
    first_park = wake["pd"][0]
    parked = [span for span in wake["reset"][1:] if first_park[0] < span[0] < span[1] < first_park[1]]
    assert parked


def test_q_zero_before_the_first_read_of_each_wake(wake):
    reads = sorted(access["edge"] for access in wake["accesses"] if access["op"] == "read")
    assert len(wake["q_zero"]) == len(wake["releases"])
    for release, when in zip(wake["releases"], sorted(wake["q_zero"])):
        first_read = min(edge for edge in reads if edge > release)
        assert release + 2 < when < first_read + 1


def test_first_wake_reads_a_word_of_ones(wake):
    release = wake["releases"][0]
    first = min((access for access in wake["accesses"] if access["edge"] > release), key=lambda a: a["edge"])
    assert first["op"] == "read" and first["value"] == 1
    assert first["value"] == gen_benches.word_value(first["row"], first["a0"])


# ==== Checks ===================================================================
def test_quiet_windows_cover_both_wakes(wake):
    entries, _ = pd_edges(wake)
    releases = wake["releases"]
    head, park = sorted(wake["quiet"])
    assert head[0] == 0 and head[1] == releases[0] + 3
    assert park[0] == entries[0] + 2 and park[1] == releases[1] + 3


def test_every_kept_bit_checked_at_the_end(wake):
    check = wake["checks"][-1]
    assert check["before_edge"] == wake["edges"]
    assert len(check["cells"]) == len(gen_benches.BENCH_ROWS) * len(gen_benches.real_columns())
    write = next(access for access in wake["accesses"] if access["op"] == "write")
    changed = {key for key, value in check["cells"].items() if value != wake["start"][key]}
    written = {f"{write['row']},{gen_benches.column(bit, write['a0'])}" for bit in gen_benches.BENCH_BITS}
    assert changed == written
    assert all(check["cells"][key] == write["value"] for key in written)


def test_reads_after_the_wake_see_the_kept_and_written_words(wake):
    release = wake["releases"][1]
    write = next(access for access in wake["accesses"] if access["op"] == "write")
    for access in wake["accesses"]:
        if access["edge"] <= release:
            continue
        expected = gen_benches.word_value(access["row"], access["a0"])
        if (access["row"], access["a0"]) == (write["row"], write["a0"]):
            expected = write["value"]
        assert access["op"] == "read" and access["value"] == expected


def test_committed_schedule_is_the_generated_one(wake):
    committed = json.loads((ROOT / "benches" / "wake_schedule.json").read_text())
    assert committed == json.loads(json.dumps(wake))
