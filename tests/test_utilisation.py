"""The utilisation search on stand-in flows, the reading of a run, and the committed results."""

import json
import shutil
from pathlib import Path

import pytest

from plexbit import array, utilisation
from plexbit.utilisation import Run, SearchError

ROOT = Path(__file__).resolve().parent.parent


def run(target, clean, core=1000.0, placement="script", kind="kit", block="kit_rf8x8"):
    return Run(block, kind, placement, target, 50.0, "clean" if clean else "DPL-0036 failed", core, 900.0, 200)


def limit_at(limit, calls=None):
    def evaluate(target):
        if calls is not None:
            calls.append(target)
        return run(target, target <= limit)
    return evaluate


# search

@pytest.mark.parametrize("limit", [80, 73, 89, 90, 91, 94, 100, 66, 51, 79])
def test_search_finds_limit_to_one_percent(limit):
    best, runs = utilisation.search(limit_at(limit))
    assert best == limit
    assert len(runs) <= utilisation.MAX_RUNS


def test_run_just_past_limit_not_clean():
    best, runs = utilisation.search(limit_at(91))
    past = {r.target: r for r in runs}[92]
    assert best == 91 and not past.clean


def test_steps_of_five_then_bisection():
    calls = []
    utilisation.search(limit_at(92), start=70, step=5)
    utilisation.search(limit_at(92, calls), start=70, step=5)
    assert calls[:6] == [70, 75, 80, 85, 90, 95]
    assert calls[6:] == [92, 93]


def test_search_down_from_failing_start():
    calls = []
    best, _ = utilisation.search(limit_at(58, calls))
    assert best == 58 and calls[:6] == [80, 75, 70, 65, 60, 55]


def test_no_clean_run_fails():
    with pytest.raises(SearchError, match="no clean run"):
        utilisation.search(limit_at(5))


def test_search_limited_by_count():
    with pytest.raises(SearchError, match="more than 3 flows"):
        utilisation.search(limit_at(92), limit=3)


def test_figure_takes_smaller_core_in_either_order():
    scripted = run(88, True, core=3400.0, placement="script")
    placed = run(80, True, core=3300.0, placement="global")
    assert utilisation.figure([scripted, placed]) is placed
    assert utilisation.figure([placed, scripted]) is placed
    bigger = run(80, True, core=3500.0, placement="global")
    assert utilisation.figure([scripted, bigger]) is scripted
    assert utilisation.figure([bigger, scripted]) is scripted


def test_figure_refuses_mixed_blocks():
    with pytest.raises(SearchError, match="several blocks"):
        utilisation.figure([run(80, True), run(80, True, block="px_rf8x8", kind="px")])


def test_smallest_kit_in_either_order():
    forms = [run(80, True, core=c, kind=k, block=array.design_name(8, 8, k))
             for k, c in (("kit_andor", 3300.0), ("kit_mux", 3600.0), ("kit_tristate", 4400.0))]
    assert utilisation.smallest_kit(forms).kind == "kit_andor"
    assert utilisation.smallest_kit(forms[::-1]).kind == "kit_andor"
    with pytest.raises(SearchError, match="0 chosen runs of kind kit_mux"):
        utilisation.smallest_kit([forms[0], forms[2]])


# reading one flow

BASE = Path("ihp-sg13g2") / "kit_rf8x8" / "base"


def flow_dir(tmp_path, log="", drc_errors=0, markers=0, core=3400.0, instances=250):
    folder = tmp_path / "flow"
    (folder / "logs" / BASE).mkdir(parents=True)
    (folder / "reports" / BASE).mkdir(parents=True)
    (folder / "flow.log").write_text(log)
    (folder / "logs" / BASE / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_errors}))
    (folder / "logs" / BASE / "6_report.json").write_text(json.dumps(
        {"finish__design__core__area": core, "finish__design__instance__count": instances}))
    marker = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    (folder / "reports" / BASE / "5_route_drc.rpt").write_text(marker * markers)
    return folder


def test_clean_run(tmp_path):
    assert utilisation.judge(flow_dir(tmp_path), "kit_rf8x8", 0) == ("clean", 3400.0, 250)


def test_routing_markers_not_clean(tmp_path):
    result, core, _ = utilisation.judge(flow_dir(tmp_path, drc_errors=2, markers=2), "kit_rf8x8", 0)
    assert result == "2 DRC markers after detailed routing" and core == 3400.0


def test_markers_and_metrics_disagree_fails(tmp_path):
    with pytest.raises(SearchError, match="1 DRC errors in the route metrics against 0"):
        utilisation.judge(flow_dir(tmp_path, drc_errors=1, markers=0), "kit_rf8x8", 0)


def test_flow_error_not_clean(tmp_path):
    log = "[INFO DPL-0001] Placed 200\n[ERROR DPL-0036] Detailed placement failed.\nmake: *** [x] Error 1\n"
    result, core, instances = utilisation.judge(flow_dir(tmp_path, log=log), "kit_rf8x8", 2)
    assert result == "DPL-0036 Detailed placement failed." and core is None and instances is None


def test_make_error_without_openroad_error(tmp_path):
    log = "Error: global routing overflow\n"
    assert utilisation.judge(flow_dir(tmp_path, log=log), "kit_rf8x8", 2)[0] == "Error: global routing overflow"


def test_failed_flow_with_no_error_line_fails(tmp_path):
    with pytest.raises(SearchError, match="no error line"):
        utilisation.judge(flow_dir(tmp_path, log="[INFO GRT-0001] fine\n"), "kit_rf8x8", 2)


def test_missing_log_fails(tmp_path):
    folder = flow_dir(tmp_path)
    (folder / "flow.log").unlink()
    with pytest.raises(SearchError, match="flow.log is missing"):
        utilisation.judge(folder, "kit_rf8x8", 0)


@pytest.mark.parametrize("file", ["logs/5_2_route.json", "logs/6_report.json", "reports/5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, file):
    folder = flow_dir(tmp_path)
    top, name = file.split("/")
    (folder / top / BASE / name).unlink()
    with pytest.raises(SearchError, match="is missing"):
        utilisation.judge(folder, "kit_rf8x8", 0)


@pytest.mark.parametrize("text, match", [("{not json", "garbled"), ("[1, 2]", "garbled"),
                                         ('{"finish__design__core__area": "big"}', "no number")])
def test_garbled_report_fails(tmp_path, text, match):
    folder = flow_dir(tmp_path)
    (folder / "logs" / BASE / "6_report.json").write_text(text)
    with pytest.raises(SearchError, match=match):
        utilisation.judge(folder, "kit_rf8x8", 0)


def test_garbled_marker_report_fails(tmp_path):
    folder = flow_dir(tmp_path)
    (folder / "reports" / BASE / "5_route_drc.rpt").write_text("something else\n")
    with pytest.raises(SearchError, match="unread line"):
        utilisation.judge(folder, "kit_rf8x8", 0)


# one block through a stand-in flow

def test_block_writes_run_folder_and_reuses_width(tmp_path):
    calls = []

    def flow(run_dir, name, flow_home):
        calls.append(run_dir)
        shutil.copytree(flow_dir(tmp_path / run_dir.name), run_dir / "flow")
        return 0

    block = utilisation.Block("kit", "global", work=tmp_path / "work", flow=flow)
    first = block(80)
    assert first.clean and first.block == "kit_rf8x8" and first.placement == "global"
    assert (tmp_path / "work" / "kit_rf8x8-global-80" / "kit_rf8x8.v").is_file()
    assert "every cell placed by the global placer" in (tmp_path / "work" / "kit_rf8x8-global-80" / "place.tcl").read_text()
    assert first.cell_um2 == pytest.approx(array.cell_area(8, 8, kind="kit"), abs=0.01)
    block(80)
    assert len(calls) == 1


def test_block_failed_flow_keeps_planned_core(tmp_path):
    def flow(run_dir, name, flow_home):
        (run_dir / "flow").mkdir(parents=True)
        (run_dir / "flow" / "flow.log").write_text("[ERROR GRT-0116] Global routing finished with congestion.\n")
        return 2

    found = utilisation.Block("px", "script", work=tmp_path, flow=flow)(95)
    plan = array.floorplan(8, 8, utilisation=0.95)
    assert not found.clean and found.result.startswith("GRT-0116")
    assert found.core_um2 == pytest.approx((plan.core[2] - plan.core[0]) * (plan.core[3] - plan.core[1]), abs=0.01)
    assert found.instances == 200


# committed results

def test_results_round_trip(tmp_path):
    runs = [run(85, True, core=3400.0), run(90, False), run(80, True, core=3300.0, placement="global")]
    utilisation.write_results(runs, [runs[2]], tmp_path / "u.csv")
    read, chosen = utilisation.read_results(tmp_path / "u.csv")
    assert read == runs and chosen == [runs[2]]


def test_results_missing_fails(tmp_path):
    with pytest.raises(SearchError, match="missing"):
        utilisation.read_results(tmp_path / "u.csv")


@pytest.mark.parametrize("change", [
    lambda t: t.replace("# generated by plexbit.utilisation", "# written by hand"),
    lambda t: t.replace("block,kind", "name,kind"),
    lambda t: t.replace(",85,", ",eighty-five,"),
    lambda t: t.replace(",yes", ",maybe"),
    lambda t: t.replace("kit,script", "nokit,script"),
    lambda t: t + "kit_rf8x8,kit\n",
])
def test_results_garbled_fails(tmp_path, change):
    runs = [run(85, True), run(90, False)]
    utilisation.write_results(runs, [runs[0]], tmp_path / "u.csv")
    (tmp_path / "u.csv").write_text(change((tmp_path / "u.csv").read_text()))
    with pytest.raises(SearchError):
        utilisation.read_results(tmp_path / "u.csv")


def test_search_of_one_kind_keeps_the_others(tmp_path):
    kit = [run(85, True, core=3400.0), run(90, False)]
    old_px = run(90, True, core=3300.0, kind="px", block="px_rf8x8")
    utilisation.write_results(kit + [old_px], [kit[0], old_px], tmp_path / "u.csv")
    new_px = run(88, True, core=3500.0, kind="px", block="px_rf8x8")
    runs, chosen = utilisation.keep_others(tmp_path / "u.csv", [new_px], [new_px])
    assert runs == [new_px] + kit and chosen == [new_px, kit[0]]


def test_search_of_one_kind_without_committed_rows_fails(tmp_path):
    new_px = run(88, True, kind="px", block="px_rf8x8")
    with pytest.raises(SearchError, match="missing"):
        utilisation.keep_others(tmp_path / "u.csv", [new_px], [new_px])


def test_chosen_run_must_be_clean(tmp_path):
    runs = [run(90, False)]
    utilisation.write_results(runs, runs, tmp_path / "u.csv")
    with pytest.raises(SearchError, match="not clean"):
        utilisation.read_results(tmp_path / "u.csv")


def test_reuse_judges_finished_flow_again(tmp_path):
    calls = []

    def flow(run_dir, name, flow_home):
        calls.append(run_dir)
        shutil.copytree(flow_dir(tmp_path / f"copy{len(calls)}"), run_dir / "flow")
        (run_dir / "flow" / utilisation.STATUS).write_text("0\n")
        return 0

    utilisation.Block("kit", "script", work=tmp_path / "work", flow=flow)(85)
    again = utilisation.Block("kit", "script", work=tmp_path / "work", flow=flow, reuse=True)(85)
    assert again.clean and len(calls) == 1

    # a changed netlist, or no reuse asked for, runs the flow again
    netlist = tmp_path / "work" / "kit_rf8x8-script-85" / "kit_rf8x8.v"
    netlist.write_text(netlist.read_text().replace("sg13g2_einvn_2 w0_rd0", "sg13g2_einvn_4 w0_rd0"))
    utilisation.Block("kit", "script", work=tmp_path / "work", flow=flow, reuse=True)(85)
    utilisation.Block("kit", "script", work=tmp_path / "work", flow=flow)(85)
    assert len(calls) == 3


def test_reuse_of_garbled_status_fails(tmp_path):
    def flow(run_dir, name, flow_home):
        shutil.copytree(flow_dir(tmp_path / "copy"), run_dir / "flow")
        (run_dir / "flow" / utilisation.STATUS).write_text("done\n")
        return 0

    utilisation.Block("kit", "script", work=tmp_path / "work", flow=flow)(85)
    with pytest.raises(SearchError, match="garbled"):
        utilisation.Block("kit", "script", work=tmp_path / "work", flow=flow, reuse=True)(85)


def test_markers_of_a_real_report(tmp_path):
    """The router's report of px_rf8x8 at 90 % with detailed routing stopped after iteration 2."""
    folder = flow_dir(tmp_path, drc_errors=25)
    shutil.copy(ROOT / "tests" / "fixtures" / "px_rf8x8_route_drc_25.rpt", folder / "reports" / BASE / "5_route_drc.rpt")
    assert utilisation.judge(folder, "kit_rf8x8", 0)[0] == "25 DRC markers after detailed routing"


def test_committed_search_matches_the_cells():
    """A cell resized since the committed search changes these widths; run make array-utilisation."""
    runs, chosen = utilisation.read_results()
    assert {run.kind for run in chosen} == set(array.KINDS)
    for run in runs:
        plan = array.floorplan(8, 8, utilisation=run.target / 100, kind=run.kind)
        assert run.width_um == pytest.approx(plan.core[2] - plan.core[0], abs=1e-3), run
        assert run.cell_um2 == pytest.approx(array.cell_area(8, 8, kind=run.kind), abs=0.01), run
    for run in chosen:
        assert (ROOT / "flow" / f"{run.block}.mk").read_text() == utilisation.block_mk(run)
        plan = utilisation.read_block_mk(ROOT / "flow" / f"{run.block}.mk")
        assert (plan["kind"], plan["placement"], plan["utilisation"]) == (run.kind, run.placement, run.target / 100)
