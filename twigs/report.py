# ----------------------------------------------------------------------------
# report.py: run report of fits, gates and overshoot
# ----------------------------------------------------------------------------

import csv
import io
import json

import numpy as np

PS = 1e12
FF = 1e15


def write(folder, summary, store, kit_records):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.json").write_text(json.dumps(summary, indent=1, default=float))
    rows = points(store, kit_records)
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=list(rows[0]))
    writer.writeheader()
    writer.writerows(rows)
    (folder / "points.csv").write_text(buffer.getvalue())
    (folder / "summary.md").write_text(markdown(summary, rows))
    (folder / "results.md").write_text(results(summary, rows))


def points(store, kit_records):
    rows = []
    for (cell, arc, side), data in sorted(store.items()):
        for (transition, h), edges in sorted(data.items()):
            for edge, record in sorted(edges.items()):
                rows.append(row(record, "sweep", h))
    for record in kit_records:
        rows.append(row(record, "kit", None))
    return rows


def row(record, group, h):
    return {"group": group, "cell": record["cell"], "arc": record["arc"],
            "side": record["side"], "edge": record["edge"],
            "input_ns": record["input"],
            "h": "" if h is None else f"{h:.6g}", "load_ff": f"{record['load'] * FF:.6g}",
            "delay_ps": f"{record['delay'] * PS:.6g}",
            "transition_ps": f"{record['transition'] * PS:.6g}",
            "v_ov_mv": f"{record['v_ov'] * 1e3:.6g}",
            "t_ov_ps": "" if record["t_ov"] is None else f"{record['t_ov'] * PS:.6g}",
            "ratio": "" if record["ratio"] is None else f"{record['ratio']:.6g}"}


def optional(text, form):
    return format(float(text), form) if text else "none"


def markdown(summary, rows):
    lines = [f"# TWIGS run {summary['run']}", "",
             f"Corner {summary['corner']}; tau = {summary['tau'] * PS:.3f} ps; "
             f"{summary['ngspice_runs']} ngspice runs, {summary['cache_hits']} from the cache.", "",
             "## Effort fits at s_ref", "",
             "| cell | arc | edge | g | p | q | hold worst (tau) | g held-out | p held-out "
             "| delay coeff. | delay worst | transition coeff. | transition worst |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for fit in summary["fits"]:
        lines.append(
            f"| {fit['cell']} | {fit['arc']} | {fit['edge']} | {fit['g']:.3f} | {fit['p']:.3f} "
            f"| {fit['q']:.3f} | {fit['hold_worst']:.3f} | {fit['g_held_out']:.3f} "
            f"| {fit['p_held_out']:.3f} | {fit['delay_coefficients']} "
            f"| {fit['delay_held_out_worst']:.2f} | {fit['transition_coefficients']} "
            f"| {fit['transition_held_out_worst']:.2f} |")
    lines += ["", "Worst figures are |x - r| / max(5 % of r, 2 ps) at the held-out fan-outs; "
              "1 meets the bound.", "", "## Written tables at the held-out midpoints", "",
              "| arc | points (s x h) | worst table | worst model |", "|---|---|---|---|"]
    for name, check in summary["midpoints"].items():
        lines.append(f"| {name} | {len(check['transitions'])} x {len(check['fanouts'])} "
                     f"| {check['worst']:.2f} | {check['model_worst']:.2f} |")
    lines += ["", "## Overshoot", "",
              "| cell | arc | edge | points | no overshoot | ratio below 2 ps floor "
              "| V_ov median (mV) | t_ov median (ps) | ratio median |",
              "|---|---|---|---|---|---|---|---|---|"]
    groups = {}
    for item in rows:
        groups.setdefault((item["cell"], item["arc"], item["edge"]), []).append(item)
    for (cell, arc, edge), items in sorted(groups.items()):
        v_ov = [float(i["v_ov_mv"]) for i in items]
        t_ov = [float(i["t_ov_ps"]) for i in items if i["t_ov_ps"]]
        ratio = [float(i["ratio"]) for i in items if i["ratio"]]
        none = sum(1 for i in items if not i["t_ov_ps"])
        floor = sum(1 for i in items if i["t_ov_ps"] and not i["ratio"])
        lines.append(f"| {cell} | {arc} | {edge} | {len(items)} | {none} | {floor} "
                     f"| {np.median(v_ov):.2f} | {np.median(t_ov) if t_ov else float('nan'):.1f} "
                     f"| {np.median(ratio) if ratio else float('nan'):.3f} |")
    lines += ["", "## Cells", "", f"In the library: {', '.join(summary['included']) or 'none'}."]
    for item in summary["excluded"]:
        lines.append(f"Left out: {item['cell']}, worst error figure {item['error']:.2f} "
                     f"({item['where']}).")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Short results page
# ----------------------------------------------------------------------------

def results(summary, rows):
    """Short summary for doc/results, naming the run."""
    run = summary["run"]
    lines = [f"<!-- generated by twigs.report from run {run}; copied from "
             f"build/report/{summary['corner']}/results.md -->", "",
             f"# Results at corner {summary['corner']}", "",
             f"The figures below were made by run {run} of `twigs run`, which simulated "
             f"every point in ngspice ({summary['ngspice_runs']} runs, "
             f"{summary['cache_hits']} served from the cache).", "",
             "## 1 Unit and input capacitance", "",
             f"tau, measured on the drawn inv_1 at s_ref, is {summary['tau'] * PS:.3f} ps. "
             "The input capacitance of each pin is the charge drawn over the whole edge "
             "divided by VDD, with four copies of the same pin as load.", "",
             "| cell | pin | rise (fF) | fall (fF) |", "|---|---|---|---|"]
    for name, (rise, fall) in summary["capacitance"].items():
        cell, pin = name.split()
        lines.append(f"| {cell} | {pin} | {rise * FF:.4f} | {fall * FF:.4f} |")
    lines += ["", "## 2 Effort fits", "",
              "Each arc and output edge is fitted at s_ref with t_p / tau = g h + p + q / (h + 1) "
              "on h = 1, 2, 4, 6, 8, 12. The hold is the worst distance, in tau, between the "
              "form and the direct runs at h = 3, 5, 7, 9, 10, 11 (bound 0.05). The g and p "
              "refitted on those fan-outs alone are given as a stability figure.", "",
              "| cell | arc | edge | g | p | q | hold (tau) | g refit | p refit |",
              "|---|---|---|---|---|---|---|---|---|"]
    for fit in summary["fits"]:
        lines.append(f"| {fit['cell']} | {fit['arc']} | {fit['edge']} | {fit['g']:.3f} "
                     f"| {fit['p']:.3f} | {fit['q']:.3f} | {fit['hold_worst']:.4f} "
                     f"| {fit['g_held_out']:.3f} | {fit['p_held_out']:.3f} |")
    lines += ["", "## 3 Transition model and written tables", "",
              "The model's worst error figure, |x - r| / max(5 % of r, 2 ps), is given at the "
              "held-out fan-outs of every effort-grid transition, and for the written tables "
              "read bilinearly at every held-out midpoint; 1 meets the bound.", "",
              "| cell | arc | edge | delay coefficients | delay worst | transition coefficients "
              "| transition worst |", "|---|---|---|---|---|---|---|"]
    for fit in summary["fits"]:
        lines.append(f"| {fit['cell']} | {fit['arc']} | {fit['edge']} "
                     f"| {fit['delay_coefficients']} | {fit['delay_held_out_worst']:.2f} "
                     f"| {fit['transition_coefficients']} "
                     f"| {fit['transition_held_out_worst']:.2f} |")
    lines += ["", "| arc | table (s x h) | worst table at midpoints | worst model at midpoints |",
              "|---|---|---|---|"]
    for name, check in summary["midpoints"].items():
        lines.append(f"| {name} | {len(check['transitions'])} x {len(check['fanouts'])} "
                     f"| {check['worst']:.2f} | {check['model_worst']:.2f} |")
    lines += ["", "## 4 Overshoot at s_ref", "",
              "V_ov is the output's excursion beyond the rail it starts from and t_ov the time "
              "from the start of the input ramp until the output comes back through that rail.",
              "", "| cell | arc | edge | h | t_p (ps) | V_ov (mV) | t_ov (ps) | ratio |",
              "|---|---|---|---|---|---|---|---|"]
    for item in rows:
        if item["group"] == "sweep" and float(item["input_ns"]) == 0.01 and \
                item["h"] in ("1", "4", "12"):
            lines.append(f"| {item['cell']} | {item['arc']} | {item['edge']} | {item['h']} "
                         f"| {float(item['delay_ps']):.2f} | {float(item['v_ov_mv']):.1f} "
                         f"| {optional(item['t_ov_ps'], '.1f')} | {optional(item['ratio'], '.3f')} |")
    lines += ["", "## 5 Library", "",
              f"Cells written: {', '.join(summary['included']) or 'none'}."]
    for item in summary["excluded"]:
        lines.append(f"Left out: {item['cell']}, worst error figure {item['error']:.2f} "
                     f"({item['where']}).")
    return "\n".join(lines) + "\n"
