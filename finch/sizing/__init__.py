"""finch size: sizes of the channel from the designs file, the specification's corners and the gm/ID tables."""

import json
import os
import pathlib
import time

from finch import FinchError
from finch.sizing import channel
from finch.sizing import design as design_file
from finch.sizing import report
from finch.sizing import solver
from finch.sizing import testbench

# the layout grid, in um
GRID = 0.005


def _snap(value):
    return round(round(value / GRID) * GRID, 3)


def _write(path, text):
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    os.replace(partial, path)


def sizes_json(sizer, chosen, fault, predicted, tables_folder):
    design = sizer.design
    sizes = chosen.sizes
    control = chosen.control
    manifest = pathlib.Path(tables_folder) / "manifest.json"
    return {
        "generated_by": "finch size",
        "designs": str(design.path),
        "limits": design.limits,
        "tables_manifest": str(manifest),
        "output": {
            "units": sizes.units,
            "mp": {"device": design.pfet.name, "finger_um": design.pfet.finger_width,
                   "fingers_per_unit": sizes.mp_fingers, "length_um": _snap(sizes.mp_length)},
            "mn": {"device": design.nfet.name, "finger_um": design.nfet.finger_width,
                   "fingers_per_unit": sizes.mn_fingers, "length_um": _snap(sizes.mn_length)},
            "quiescent_ua": round(chosen.quiescent * 1e6, 3),
        },
        "control": {
            "slices": design.slices,
            "mcp": {"device": design.pfet.name, "finger_um": design.pfet.finger_width,
                    "fingers_per_slice": design.mcp_fingers, "length_um": _snap(design.control_length)},
            "mcn": {"device": design.nfet.name, "finger_um": design.nfet.finger_width,
                    "fingers_per_slice": design.mcn_fingers, "length_um": _snap(design.control_length)},
            "pair_current_na_per_slice": round(design.pair_current * 1e9, 3),
            "idle_minimum": {"p": chosen.minimum[0], "n": chosen.minimum[1]},
            "mcp_share": round(chosen.share, 4),
            "stack_p": {"fingers": design.stack_fingers, "lengths_um": [_snap(sizes.mp_length),
                                                                       _snap(design.control_length)],
                        "current_na": round(control.stack_p * 1e9, 3)},
            "stack_n": {"fingers": design.stack_fingers, "lengths_um": [_snap(sizes.mn_length),
                                                                       _snap(design.control_length)],
                        "current_na": round(control.stack_n * 1e9, 3)},
        },
        "predictions": {corner: {key: round(value, 4) for key, value in figures.items()}
                        for corner, figures in predicted.items()},
        "supply_ua": {f"{corner}_ratio{ratio}": round(value * 1e6, 3)
                      for (corner, ratio), value in chosen.supply.items()},
        "fault_supply_ua": {f"{corner}_ratio{ratio}": round(values[1][ratio] * 1e6, 3)
                            for corner, values in fault.items() for ratio in channel.RATIOS},
    }


def run(designs_path="designs/channel.toml", tables_folder="build/tables", out="build/size", jobs=None,
        echo=print):
    start = time.monotonic()
    design = design_file.Design(designs_path)
    corners = design_file.corners(design.limits)
    models = solver.Models(design, corners, tables_folder)
    sizer = channel.Sizer(design, corners, models)
    points = channel.size(sizer, jobs or len(os.sched_getaffinity(0)), echo)
    chosen = channel.choose(points)
    if chosen is None:
        best = channel.best_failure(points)
        detail = best.failures[0] if best and best.failures else "no candidate passed the screen"
        label = best.sizes.label(design) if best else "none"
        raise FinchError(f"no candidate meets every requirement; best {label}: {detail}")

    fault = sizer.fault(chosen.sizes, chosen.control)
    least_fault = min(values[1][1] for values in fault.values())
    factor = None if least_fault > design.fault_minimum else sizer.fault_factor_needed(chosen.sizes, chosen.control)
    predicted = channel.predictions(sizer, chosen, fault)
    data = sizes_json(sizer, chosen, fault, predicted, tables_folder)
    text = report.markdown(sizer, points, chosen, fault, factor, predicted)
    bench = testbench.deck(design, chosen.sizes, chosen.control, sizer.pair)

    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    _write(out / "channel.json", json.dumps(data, indent=1) + "\n")
    _write(out / "report.md", text)
    _write(out / "output_stage_tb.spice", bench)
    echo(f"size: {chosen.sizes.label(design)}, quiescent {chosen.quiescent * 1e6:.2f} uA, worst supply "
         f"{chosen.worst_supply() * 1e6:.2f} uA, in {time.monotonic() - start:.0f} s")
    echo(f"size: wrote {out / 'channel.json'}, {out / 'report.md'} and {out / 'output_stage_tb.spice'}")
    return data
