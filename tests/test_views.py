# ----------------------------------------------------------------------------
# test_views.py: drawn and layout views through the flow
# ----------------------------------------------------------------------------

import json
import os
import shutil
from types import SimpleNamespace

import pytest

from twigs import cli, flow, layout, report
from twigs.flow import RunError

KIT_NAMES = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")


# ----------------------------------------------------------------------------
# Names and folders of a view
# ----------------------------------------------------------------------------

def test_names_of_each_view(tmp_path, header):
    assert flow.library_name(header, "drawn") == "twigs_sky130_fd_sc_hd__tt_025C_1v80"
    assert flow.library_name(header, "layout") == "twigs_sky130_fd_sc_hd__tt_025C_1v80_layout"
    assert flow.report_folder(tmp_path, "tt", "drawn") == tmp_path / "report" / "tt"
    assert flow.report_folder(tmp_path, "tt", "layout") == tmp_path / "report" / "tt" / "layout"


@pytest.mark.parametrize("view", ["Layout", "nokit", ""])
def test_unknown_view(tmp_path, view):
    with pytest.raises(RunError, match=f"unknown netlist view '{view}'; known views: drawn, "
                                       "layout"):
        flow.Job("tt", ["inv_1"], 1, 0, build=tmp_path / "build", view=view)


def test_layout_job_runs_the_extracted_netlists(tmp_path):
    job = flow.Job("tt", ["inv_1", "nand2_1"], 2, 0, build=tmp_path / "build", view="layout")
    for cell in job.cells:
        assert cell.netlist_path == tmp_path / "build" / "extracted" / f"{cell.kit_name}.spice"
        assert "extracted by Magic" in cell.netlist_path.read_text()
    assert job.decks == tmp_path / "build" / "decks" / "tt" / "layout"
    assert job.report == tmp_path / "build" / "report" / "tt" / "layout"


def test_layout_job_without_magic_fails(tmp_path, monkeypatch):
    """The drawn netlist never stands in for a failed extraction."""
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("signoff", "ngspice"):
        (tools / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(layout.LayoutError, match="magic is not on the PATH"):
        flow.Job("tt", ["inv_1"], 1, 0, build=tmp_path / "build", view="layout")


def test_pending_rows_of_each_view(tmp_path):
    cells = [SimpleNamespace(kit_name=name) for name in KIT_NAMES]
    path = tmp_path / "pending"
    path.write_text("twigs:liberty:sky130_fd_sc_hd__inv_1/tt/present    old\n"
                    "twigs_layout:liberty:sky130_fd_sc_hd__inv_1/tt/present    old\n")
    flow.update_pending(path, "tt", cells, [(cells[1], 1.5, "A rise")], "twigs_layout")
    rows = path.read_text().splitlines()
    assert rows[0].endswith("old") and rows[0].startswith("twigs:liberty:")
    assert len(rows) == 2
    assert rows[1].startswith("twigs_layout:liberty:sky130_fd_sc_hd__nand2_1/tt/present    "
                              "model misses: worst error figure 1.50")


# ----------------------------------------------------------------------------
# Both views in turn
# ----------------------------------------------------------------------------

def arguments(view):
    return SimpleNamespace(view=view)


def test_gate_miss_of_one_view_does_not_stop_the_other(capsys):
    seen = []

    def step(view):
        seen.append(view)
        if view == "drawn":
            raise RunError("gates missed: hold")
    with pytest.raises(RunError, match="the drawn view missed a gate"):
        cli.each_view(arguments("both"), step)
    assert seen == ["drawn", "layout"]
    assert "twigs: drawn view: gates missed: hold" in capsys.readouterr().err


def test_both_views_missing_gates():
    def step(view):
        raise RunError(f"{view} missed")
    with pytest.raises(RunError, match="the drawn and layout views missed a gate"):
        cli.each_view(arguments("both"), step)


def test_one_view_raises_its_own_error():
    def step(view):
        raise RunError(f"{view} missed")
    with pytest.raises(RunError, match="^layout missed$"):
        cli.each_view(arguments("layout"), step)


def test_other_errors_stop_at_once():
    seen = []

    def step(view):
        seen.append(view)
        raise layout.LayoutError("magic is not on the PATH")
    with pytest.raises(layout.LayoutError):
        cli.each_view(arguments("both"), step)
    assert seen == ["drawn"]


@pytest.mark.parametrize("command, default", [("run", "both"), ("timestep", "both"),
                                              ("bench", "both"), ("compare", "both")])
def test_view_option(command, default):
    assert cli.parser().parse_args([command]).view == default
    with pytest.raises(SystemExit):
        cli.parser().parse_args([command, "--view", "nokit"])


# ----------------------------------------------------------------------------
# Output capacitance gate
# ----------------------------------------------------------------------------

def outcap_row(cell, hand, measured, edge="rise"):
    return {"cell": cell, "state": "!A", "edge": edge, "hand": hand, "measured": measured}


@pytest.mark.parametrize("hand, passes", [(1.2499, True), (1.2501, False), (0.7501, True),
                                          (0.7499, False)])
def test_outcap_bound(hand, passes):
    problems = flow.outcap_check([outcap_row("inv_1", hand, 1.0)])
    assert (problems == []) == passes
    if not passes:
        assert "inv_1 !A rise: hand estimate" in problems[0]


def test_outcap_bound_on_the_held_cell_only():
    rows = [outcap_row("buf_1", 2.0, 1.0), outcap_row("inv_1", 1.0, 1.0)]
    assert flow.outcap_check(rows) == []


@pytest.mark.parametrize("first, second", [(1.0, 1.4), (1.4, 1.0)])
def test_outcap_bound_names_each_miss(first, second):
    rows = [outcap_row("inv_1", first, 1.0, "rise"), outcap_row("inv_1", second, 1.0, "fall")]
    problems = flow.outcap_check(rows)
    assert len(problems) == 1 and ("rise" in problems[0]) == (first == 1.4)


def test_outcap_without_the_held_cell_fails():
    assert flow.outcap_check([outcap_row("buf_1", 1.0, 1.0)]) == [
        "output capacitance: no figure of inv_1 to hold the hand estimate to"]


# ----------------------------------------------------------------------------
# Results page of both views
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures, message", [
    ({}, "0 kit median figures"),
    ({"kit_median_error_tt_plain_pct": 8.9, "kit_median_error_tt_extracted_pct": 9.4},
     "2 kit median figures"),
    ({"kit_median_error_tt_plain_pct": "8.9"}, "not a number"),
    ({"kit_median_error_tt_plain_pct": float("nan")}, "not a number"),
    ({"kit_median_error_ss_plain_pct": 8.9}, "0 kit median figures")])
def test_kit_median_garbled(figures, message):
    with pytest.raises(ValueError, match=message):
        report.kit_median({"figures": figures}, "tt")


def test_kit_median_read():
    assert report.kit_median({"figures": {"kit_median_error_tt_extracted_pct": 9.46,
                                          "other": 1}}, "tt") == \
        ("kit_median_error_tt_extracted_pct", 9.46)


def test_nested_headings():
    text = "<!-- x -->\n\n# Title\n\n## 1 Unit\n\ntext\n\n### 8.1 Bins\n"
    assert report.nested(text, 4) == "### 4.1 Unit\n\ntext\n\n#### 4.8.1 Bins"


def test_results_page_needs_every_report(tmp_path):
    with pytest.raises(RunError, match="no drawn run summary; the page needs twigs run"):
        flow.results_run("tt", tmp_path)


def test_results_page_refuses_a_summary_of_another_view(tmp_path):
    for view in flow.VIEWS:
        folder = flow.report_folder(tmp_path, "tt", view)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "summary.json").write_text(json.dumps({"corner": "tt", "view": "drawn"}))
        (folder / "points.csv").write_text("group,cell\nsweep,inv_1\n")
    with pytest.raises(RunError, match="a run of corner tt and view drawn, not tt layout"):
        flow.results_run("tt", tmp_path)
