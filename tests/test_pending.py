import pytest

from upvt import pending

EXCLUSION = "arc:sky130_fd_io__top_gpiov2:out_pad:dm=111,slow=0"


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + text)
    return path


def test_not_built_and_tool_rows_pass(tmp_path, capsys):
    path = write(tmp_path, "upvt:ring  not built: the pad ring\n"
                           "gpiov2:logic:x  tool: the logic check's pull is too weak\n")
    assert pending.main(path) == 0
    assert "upvt:ring" in capsys.readouterr().out


def test_an_arc_exclusion_with_its_error_passes(tmp_path):
    path = write(tmp_path, f"{EXCLUSION}  measured 6.20% worst at held-out corners\n")
    assert pending.main(path) == 0


@pytest.mark.parametrize("row", [
    "upvt:accuracy:kit_median  measured 26.1% against 25%",
    "upvt:accuracy:holdout  not met yet",
    "upvt:accuracy:timed_paths  measured 11% over the ring path",
    "upvt:ring:path  measured 12.5% between OpenSTA and ngspice",
    f"{EXCLUSION}  measured, no figure yet",
    f"{EXCLUSION}  left out for now",
    "arc:gpiov2:out_pad  measured 6.2% worst",
])
def test_a_row_that_names_a_missed_accuracy_check_fails(tmp_path, row, capsys):
    assert pending.main(write(tmp_path, row + "\n")) == 1
    assert row.split()[0] in capsys.readouterr().out


def test_rows_in_either_order_fail_the_same(tmp_path):
    good = "upvt:ring  not built: the pad ring"
    bad = "upvt:accuracy:kit_median  measured 26.1% against 25%"
    assert pending.main(write(tmp_path, f"{good}\n{bad}\n")) == 1
    assert pending.main(write(tmp_path, f"{bad}\n{good}\n")) == 1


def test_missing_list_fails(tmp_path):
    assert pending.main(tmp_path / "absent") == 1


@pytest.mark.parametrize("key, reason, fails", [
    (f"mode:{'sky130_fd_io__top_gpiov2'}:dm=011,slow=0",
     "measured kit median 10.20% at our points and 9.90% at the kit's", False),
    ("mode:sky130_fd_io__top_gpiov2:dm=011,slow=0", "measured kit median 10.20%", True),
    ("mode:sky130_fd_io__top_gpiov2:dm=011", "measured 10.20% and 9.90%", True),
    ("mode:sky130_fd_io__top_gpiov2:dm=011,slow=0", "open: 10.20% and 9.90%", True)])
def test_a_mode_row_states_both_medians(key, reason, fails):
    assert bool(pending.gate({key: reason})) is fails
