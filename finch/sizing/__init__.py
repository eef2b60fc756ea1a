"""finch size: sizes of the channel from the designs file, the specification's corners and the gm/ID tables."""

import json
import os
import pathlib
import time

from finch import FinchError
from finch.sizing.bias import LINES
from finch.sizing import output_stage
from finch.sizing import design as design_file
from finch.sizing import first_stage
from finch.sizing import loop as loop_sizing
from finch.sizing import replica as replica_sizing
from finch.sizing import report
from finch.sizing import solver
from finch.sizing import testbench

# the layout grid, in um
GRID = solver.GRID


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
        "devices": {kind: {"device": device.name, "finger_um": device.finger_width, "logic_um": device.logic_width}
                    for kind, device in (("pfet", design.pfet), ("nfet", design.nfet), ("native", design.native))
                    if device is not None},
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
                            for corner, values in fault.items() for ratio in output_stage.RATIOS},
    }


def switch_limit(potential, share, where):
    """The native pair's switch limit of one corner to 1 mV, with its share of the tail there."""
    if where != "inside":
        return {"we_v": None, "tail_share": None, "crossing": f"{where} the window"}
    return {"we_v": round(potential, 3), "tail_share": round(share, 4), "crossing": "inside the window"}


def first_stage_json(design, outcome, part, meters):
    """Slice and bias sizes, and the predictions that the first-stage bench is compared with."""
    choice = outcome.chosen.choice
    s = design.slice
    b = design.bias
    corners = list(outcome.currents)
    predictions = {}
    for k, corner in enumerate(corners):
        gm = outcome.mirrored_gm[corner]
        figures = {"gm_low_us": gm[0] * design.slices * 1e6, "gm_middle_us": gm[1] * design.slices * 1e6,
                   "gm_high_us": gm[2] * design.slices * 1e6,
                   "slice_supply_ua": outcome.slice_supply[corner] * 1e6,
                   "first_stage_supply_ua": (design.slices * outcome.slice_supply[corner]
                                             + float(outcome.bias_supply[k])) * 1e6}
        for meter, name in meters.items():
            branch = next(each for each in outcome.branches if each.name == name)
            figures[f"branch_{meter}_na"] = float(branch.current[k]) * 1e9
        predictions[corner] = {key: round(value, 4) for key, value in figures.items()}
    return {
        "slice": {
            "native_pair": {"device": design.native.name, "finger_um": design.native.finger_width,
                            "fingers": choice.native_fingers, "length_um": _snap(choice.native_length)},
            "upper_pair": {"device": design.nfet.name, "finger_um": design.nfet.finger_width,
                           "fingers": choice.upper_fingers, "length_um": _snap(choice.upper_length)},
            "tail_switch": {"fingers": 2 * choice.upper_fingers, "length_um": _snap(choice.upper_length),
                            "gate_diode_length_um": _snap(choice.switch_length), "gate_diode_fingers": 1},
            "tail": {"fingers": part.tail.fingers, "length_um": _snap(s["tail_length"])},
            "folding_source": {"fingers": part.fold.fingers, "length_um": _snap(s["fold_length"])},
            **{name: {"fingers": s[f"{name}_fingers"], "length_um": _snap(s[f"{name}_length"])}
               for name in ("pcascode", "ncascode", "mirror", "series")},
            "native_switch_limit": {corner: switch_limit(*figures)
                                    for corner, figures in outcome.chosen.limit.items()},
        },
        "bias": {
            "n_master": {"fingers": outcome.masters[0], "length_um": _snap(b["n_length"])},
            "p_master": {"fingers": outcome.masters[1], "length_um": _snap(b["p_length"])},
            "branches": [{"name": branch.name, "side": branch.side, "line": LINES[branch.name],
                          "fingers": branch.fingers, "target_na": round(branch.target * 1e9, 3)}
                         for branch in outcome.branches],
            "references": {name: {"fingers": s[f"{key}_fingers"], "length_um": _snap(s[f"{length}_length"])}
                           for name, key, length in (("folding_source", "fold_reference", "fold"),
                                                     ("tail", "tail_reference", "tail"),
                                                     ("pcascode", "pcascode_bias", "pcascode_bias"),
                                                     ("ncascode", "ncascode_bias", "ncascode_bias"))},
            "shift_p_chain": {"fingers": 1, "lengths_um": [_snap(length) for length in b["shift_chain"][0]]},
            "shift_n_chain": {"fingers": 1, "lengths_um": [_snap(length) for length in b["shift_chain"][1]]},
        },
        "first_stage_meters": meters,
        "first_stage_predictions": predictions,
        "supply_sized_ua": {f"{corner}_ratio{ratio}": round(value * 1e6, 3)
                            for (corner, ratio), value in outcome.supply.items()},
    }


def settings(counts, capacitor):
    """Slice counts per load and the compensation capacitor, as parameters for the benches."""
    lines = ["* slice count per load and compensation capacitor, generated by finch size"]
    lines += [f".param slices_{name.lower()}={count}" for name, count in counts.items()]
    lines += ["* the capacitor is cc_units MIM units of cc_w x cc_l um, cc_pf at typical",
              f".param cc_pf={capacitor.nominal * 1e12:g} cc_units={capacitor.count} cc_w={capacitor.side:g} "
              f"cc_l={capacitor.side:g}"]
    return "\n".join(lines) + "\n"


def capacitor_json(capacitor, corners):
    """A capacitor as its MIM units, with its value at each corner's capacitor setting."""
    return {"device": "sky130_fd_pr__cap_mim_m3_1", "pf": round(capacitor.nominal * 1e12, 4),
            "units": capacitor.count, "unit_w_um": capacitor.side, "unit_l_um": capacitor.side,
            "pf_at_corner": {corner.name: round(value * 1e12, 4) for corner, value in zip(corners, capacitor.values)}}


def worst_cases(picked, corners):
    """The amplifier bench's case at each load's least predicted phase margin: tag, load, ratio, WE, current."""
    cases = {}
    for name, (best, _) in picked.items():
        corner, we, current, ratio = best.margin_row
        cases[name] = (corners[corner].name, (f"{name}_worst", name, int(ratio), round(float(we), 4),
                                              float(current)))
    return cases


def loop_json(capacitor, corners, picked):
    predictions = {}
    cases = worst_cases(picked, corners)
    for name, (best, _) in picked.items():
        corner, (_, _, ratio, we, current) = cases[name]
        predictions[name] = {"slices": best.slices, "feasible": best.feasible,
                             "worst_margin_deg": round(best.margin[0], 2), "worst_margin_at": best.margin[1],
                             "worst_margin_case": {"corner": corner, "we_v": we, "current_ua": round(current * 1e6, 4),
                                                   "ratio": ratio},
                             "worst_rejection_db": round(best.rejection[0], 2),
                             "worst_rejection_at": best.rejection[1]}
    return {"compensation": capacitor_json(capacitor, corners), "loop": predictions}


# copies of the replica side in the mismatch bench, one sample each
MISMATCH_COPIES = 30


def replica_json(design, corners, result):
    """Replica side sizes, the proof bench's predictions and the supply current with every part sized."""
    r = design.replica
    pfet, nfet, native = design.pfet, design.nfet, design.native

    def device(kind, fingers, length):
        return {"device": kind.name, "finger_um": kind.finger_width, "fingers": int(fingers),
                "length_um": _snap(length)}

    amplifiers = {}
    for polarity, amplifier in result.amplifier.items():
        s = design.slice
        parts = amplifier.parts
        amplifiers[polarity] = {
            "input": device(nfet if polarity == "p" else native, amplifier.input_fingers, amplifier.input_length),
            "tail": device(nfet, parts["tail"], s["tail_length"]),
            "folding_source": device(pfet, parts["fold"], s["fold_length"]),
            "pcascode": device(pfet, parts["pcascode"], s["pcascode_length"]),
            "ncascode": device(nfet, parts["ncascode"], s["ncascode_length"]),
            "mirror": device(nfet, parts["mirror"], s["mirror_length"]),
            "second": device(nfet, parts["second"], s["mirror_length"]),
            "second_source": device(pfet, parts["second_load"], s["fold_length"]),
            "compensation": capacitor_json(amplifier.capacitor, corners),
            "worst_offset_uv": round(amplifier.offset[0] * 1e6, 3),
            "worst_phase_margin_deg": round(amplifier.phase_margin[0], 2),
            "worst_gain_margin_db": round(amplifier.gain_margin[0], 2),
            "supply_na": round(amplifier.supply * 1e9, 2)}
    jump = result.jump
    supply = result.supply["total"]
    return {
        "replica": {
            "shift_p": device(pfet, result.shift["p"].fingers, result.shift["p"].length),
            "shift_n": device(nfet, result.shift["n"].fingers, result.shift["n"].length),
            "cascode_p": device(pfet, r["cascode_p"][1], r["cascode_p"][0]),
            "cascode_n": device(nfet, r["cascode_n"][1], r["cascode_n"][0]),
            "steering_p": device(pfet, r["steering_p"][1], r["steering_p"][0]),
            "steering_n": device(nfet, r["steering_n"][1], r["steering_n"][0]),
            "regulator_p": amplifiers["p"],
            "regulator_n": amplifiers["n"],
            "cut": {"switch_p": device(pfet, 1, design.loop["cut_switch_length"][0]),
                    "switch_n": device(nfet, 1, design.loop["cut_switch_length"][1]),
                    "pull_p": {"device": pfet.name, "width_um": pfet.logic_width, "length_um": _snap(r["pull_length"]),
                               "stacked": result.cut["stack"]},
                    "pull_n": {"device": nfet.name, "width_um": nfet.logic_width, "length_um": _snap(r["pull_length"]),
                               "stacked": result.cut["stack"]},
                    "sequence": "pulls released with a fast edge before the series switches close, switches opened "
                                "before the pulls close",
                    "close_slope_p_v_per_us": round(float(jump["p"]["slope"]) * 1e-6, 5) if jump else None,
                    "close_slope_n_v_per_us": round(float(jump["n"]["slope"]) * 1e-6, 5) if jump else None},
        },
        "replica_predictions": result.proof,
        "supply_all_sized_ua": {f"{corner}_ratio{ratio}": round(value * 1e6, 3)
                                for (corner, ratio), value in supply.items()},
    }


def run(designs_path="designs/channel.toml", tables_folder="build/tables", out="build/size", echo=print):
    start = time.monotonic()
    cpu = time.process_time()
    design = design_file.Design(designs_path)
    corners = design_file.corners(design.limits)
    models = solver.Models(design, corners, tables_folder)
    sizer = output_stage.Sizer(design, corners, models)
    points = output_stage.size(sizer, echo)
    chosen = output_stage.choose(points)
    if chosen is None:
        best = output_stage.best_failure(points)
        detail = best.failures[0] if best and best.failures else "no candidate passed the screen"
        label = best.sizes.label(design) if best else "none"
        raise FinchError(f"no candidate meets every requirement; best {label}: {detail}")

    fault = sizer.fault(chosen.sizes, chosen.control)
    least_fault = min(values[1][1] for values in fault.values())
    factor = None if least_fault > design.fault_minimum else sizer.fault_factor_needed(chosen.sizes, chosen.control)
    predicted = output_stage.predictions(sizer, chosen, fault)
    data = sizes_json(sizer, chosen, fault, predicted, tables_folder)
    text = report.markdown(sizer, points, chosen, fault, factor, predicted)
    benches = {"output_stage_tb.spice": testbench.deck(design, chosen.sizes, chosen.control, sizer.pair)}
    if design.slice is not None:
        outcome = first_stage.size(sizer, chosen)
        part = outcome.part
        deck, meters = testbench.first_stage_deck(design, chosen, outcome, part)
        benches["first_stage_tb.spice"] = deck
        data.update(first_stage_json(design, outcome, part, meters))
        text += "\n" + report.first_stage(sizer, outcome)
        worst = max(outcome.supply, key=outcome.supply.get)
        echo(f"size: slice {outcome.chosen.choice.label(design)}; worst supply with the first stage and bias "
             f"sized {outcome.supply[worst] * 1e6:.2f} uA at {worst[0]}, {worst[1]}:1")
        if design.loop is not None:
            loop = loop_sizing.Loop(sizer, chosen, outcome)
            capacitor, picked, choices = loop_sizing.size(loop)
            counts = {name: best.slices for name, (best, _) in picked.items()}
            benches["settings.spice"] = settings(counts, capacitor)
            benches["amplifier_tb.spice"] = testbench.amplifier_deck(design, chosen, outcome, part, counts, capacitor)
            benches["amplifier_worst_tb.spice"] = testbench.amplifier_deck(
                design, chosen, outcome, part, counts, capacitor,
                [case for _, case in worst_cases(picked, corners).values()])
            benches["amplifier_closed_tb.spice"] = testbench.amplifier_deck(
                design, chosen, outcome, part, counts, capacitor,
                [(f"{name}_ratio{ratio}_{we:.3f}", name, ratio, we, 0.0) for _, we in loop_sizing.CLOSED_CASES
                 for name, *_ in design.loop["loads"] for ratio in loop_sizing.RATIOS])
            data.update(loop_json(capacitor, corners, picked))
            proof_corners = [sizer.by_name[name] for name in design.loop["proof_corners"]]
            data["loop_predictions"] = loop_sizing.proof(loop, capacitor, picked, proof_corners)
            data["loop_predictions_closed"] = loop_sizing.closed_proof(loop, capacitor, picked)
            text += "\n" + report.loop_section(sizer, capacitor, picked, choices)
            echo("size: compensation {}; slices {}".format(
                capacitor.label(), ", ".join(f"{name} {count}" for name, count in counts.items())))
            if design.replica is not None:
                result = replica_sizing.size(sizer, chosen, outcome, points, loop, counts, capacitor)
                data.update(replica_json(design, corners, result))
                benches["replica_tb.spice"] = testbench.replica_deck(design, chosen, outcome, result,
                                                                     replica_sizing.proof_cases())
                benches["regulation_tb.spice"] = testbench.regulation_deck(
                    design, chosen, outcome, result,
                    [(replica_sizing.case_key(*case), *case) for case in replica_sizing.REGULATION_CASES])
                benches["replica_mismatch_tb.spice"] = testbench.replica_mismatch_deck(
                    design, chosen, outcome, result, MISMATCH_COPIES, replica_sizing.MISMATCH_CURRENT)
                text += "\n" + report.replica_section(sizer, outcome, result)
                worst = max(result.supply["total"], key=result.supply["total"].get)
                echo(f"size: replica side: shift devices {result.shift['p'].fingers} and {result.shift['n'].fingers} "
                     f"fingers; worst systematic copy error {result.worst[1][0]:.3f} % at 1:1, "
                     f"{result.worst[10][0]:.3f} % at 10:1; worst supply with every part sized "
                     f"{result.supply['total'][worst] * 1e6:.2f} uA at {worst[0]}, {worst[1]}:1")

    # sizes of the parts that no sizing step draws go to the generators as the designs file gives them
    if "logic" in design.data:
        data["logic"] = design.data["logic"]

    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    _write(out / "channel.json", json.dumps(data, indent=1) + "\n")
    _write(out / "report.md", text)
    for name, bench in benches.items():
        _write(out / name, bench)
    echo(f"size: {chosen.sizes.label(design)}, quiescent {chosen.quiescent * 1e6:.2f} uA, worst supply "
         f"{chosen.worst_supply() * 1e6:.2f} uA with the plan's budget lines")
    echo(f"size: wrote " + ", ".join(str(out / name) for name in ("channel.json", "report.md", *benches)))
    echo(f"size: {time.process_time() - cpu:.1f} s CPU, {time.monotonic() - start:.1f} s wall")
    return data
