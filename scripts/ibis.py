"""Writes the transmitter's IBIS and AMI files from driver bench runs at tt, ss and ff."""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import ibis, ibis_bench, ibis_measure  # noqa: E402

# IBIS columns typ, min and max
CORNERS = ("tt", "ss", "ff")

COMPONENT = "lugvane_tx"
MODEL = "lugvane_tx_out"
IBS_NAME = "lugvane.ibs"
AMI_NAME = "lugvane_tx.ami"
LIBRARY_NAME = "lugvane_tx.so"

IV_STEP = 0.05

# waveform rows: fine over the edge, coarser over the settling
WAVE_FINE_STEP = 0.5e-12
WAVE_FINE_SPAN = 200e-12
WAVE_COARSE_STEP = 2e-12


class GeneratorError(RuntimeError):
    pass


# runs

def load_run(folder, corner):
    """Figures and tables from one driver bench run folder."""
    files = ibis_bench.FILES
    figures = ibis_measure.read_figures(os.path.join(folder, files["figures"]), ibis_bench.FIGURES)
    if figures["corner"] != corner:
        raise GeneratorError(f"{folder} holds the {figures['corner']} corner, expected {corner}")
    numbers = {}
    for name, value in figures.items():
        if name == "corner":
            continue
        try:
            numbers[name] = float(value)
        except ValueError:
            raise GeneratorError(f"{folder}: {name} = {value!r} is not a number") from None
    return {
        "figures": numbers,
        "cscale": ibis.run_cscale(folder),
        "rising": ibis_measure.read_table(os.path.join(folder, files["rising"]), ibis_bench.WAVE_COLUMNS),
        "falling": ibis_measure.read_table(os.path.join(folder, files["falling"]), ibis_bench.WAVE_COLUMNS),
        "iv": ibis_measure.read_table(os.path.join(folder, files["iv"]), ibis_bench.IV_COLUMNS),
    }


def die_capacitance(runs, pad):
    """C_comp at tt, ss and ff."""
    values = []
    for corner, run in zip(CORNERS, runs):
        try:
            values.append(ibis.die_capacitance(run["figures"]["c_comp_f"], run["cscale"], pad))
        except ValueError as error:
            raise GeneratorError(f"the {corner} run: {error}") from None
    return values


def same_everywhere(runs, name):
    values = {run["figures"][name] for run in runs}
    if len(values) != 1:
        raise GeneratorError(f"the runs disagree on {name}: {sorted(values)}")
    return values.pop()


# tables

def pin_current(iv, state, volts):
    """Mean current into outp and outn, held `state`, at the pin voltages."""
    table_volts = iv["v_pin"]
    if volts.min() < table_volts[0] - 1e-9 or volts.max() > table_volts[-1] + 1e-9:
        raise GeneratorError(f"pin voltages {volts.min():.3f} to {volts.max():.3f} V run outside the "
                             f"bench's sweep ({table_volts[0]:.3f} to {table_volts[-1]:.3f} V)")
    return np.mean([np.interp(volts, table_volts, iv[f"{pin}_{state}"]) for pin in ibis_bench.PINS], axis=0)


def iv_tables(runs):
    """[Pulldown] and [Pullup] rows from -vdd to 2 vdd at typical vdd; [Pullup] is vdd-relative."""
    vdd_typ = runs[0]["figures"]["vdd"]
    volts = np.round(np.arange(-vdd_typ, 2 * vdd_typ + IV_STEP / 2, IV_STEP), 6)
    pulldown = [pin_current(run["iv"], "low", volts) for run in runs]
    pullup = [pin_current(run["iv"], "high", run["figures"]["vdd"] - volts) for run in runs]
    return volts, np.column_stack(pulldown), np.column_stack(pullup)


def wave_grid(span):
    fine = np.arange(0.0, min(WAVE_FINE_SPAN, span) + WAVE_FINE_STEP / 2, WAVE_FINE_STEP)
    coarse = np.arange(fine[-1] + WAVE_COARSE_STEP, span + WAVE_COARSE_STEP / 2, WAVE_COARSE_STEP)
    grid = np.concatenate((fine, coarse))
    grid[-1] = min(grid[-1], span)
    return grid


def waveform_tables(runs):
    """Two rising and two falling waveforms: (rising outp, falling outn) from the rising edge, then
    (rising outn, falling outp) from the falling edge."""
    spans = {float(run[edge]["time"][-1]) for run in runs for edge in ("rising", "falling")}
    if max(spans) - min(spans) > 1e-15:
        raise GeneratorError(f"the runs' waveforms span different times {sorted(spans)}")
    grid = wave_grid(spans.pop())

    def columns(edge, pin):
        return np.column_stack([np.interp(grid, run[edge]["time"], run[edge][pin]) for run in runs])

    rising = [("outp on the rising edge", columns("rising", "outp")),
              ("outn on the falling edge", columns("falling", "outn"))]
    falling = [("outn on the rising edge", columns("rising", "outn")),
               ("outp on the falling edge", columns("falling", "outp"))]
    return grid, rising, falling


def ramp(run, edge):
    """dV and dt of the 20-80% part of outp's single-ended edge."""
    table = run[edge]
    time, wave = table["time"], table["outp"]
    initial, final = ibis_measure.edge_levels(time, wave, time[0], time[-1])
    dt = ibis_measure.edge_time(time, wave, time[0], time[-1], edge == "rising")
    return 0.6 * abs(final - initial), dt


# writing

def header(folders):
    """Comment lines naming the generator and the run folders it read."""
    lines = ["| Generated by scripts/ibis.py (make ibis) from these driver bench runs:"]
    lines += [f"|   {corner}  {folder}" for corner, folder in zip(CORNERS, folders)]
    return lines + ["|"]


def row(first, values, first_format, value_format):
    text = f"{first:{first_format}}" + "".join(f" {value:{value_format}}" for value in values)
    return text.rstrip()


def ibs_text(runs, folders):
    figures = [run["figures"] for run in runs]
    r_fixture = same_everywhere(runs, "r_fixture_ohm")
    v_fixture = same_everywhere(runs, "v_fixture_v")
    volts, pulldown, pullup = iv_tables(runs)
    grid, rising, falling = waveform_tables(runs)
    ramps = {edge: [ramp(run, edge) for run in runs] for edge in ("rising", "falling")}
    pad = ibis.pad_capacitance()
    c_comp = die_capacitance(runs, pad)

    lines = header(folders) + [
        "[IBIS Ver]       7.0",
        f"[File Name]      {IBS_NAME}",
        "[File Rev]       1",
        "[Source]         Driver bench of the Lugvane lane in ngspice on the",
        "                 ASAP7 predictive PDK, schematic netlists, at tt (typ),",
        "                 ss (min) and ff (max).",
        "[Notes]          Each pin was loaded by R_fixture to V_fixture, not by",
        "                 the channel. C_comp holds the driver's own output",
        f"                 capacitance and the {pad * 1e15:.0f} fF pad and ESD capacitance of",
        "                 each pin, scaled by each corner's capacitor spread.",
        "                 The waveforms were taken at the driver's pins without",
        "                 the pad. The n-th rising and n-th falling waveforms",
        "                 come from one edge, one from each pin. The post-cursor",
        "                 tap is in the AMI model.",
        f"[Component]      {COMPONENT}",
        "[Manufacturer]   Lugvane",
        "| The die's pad is in C_comp. The package values are zero, and a package",
        "| model of the user's own goes here.",
        "[Package]",
        "| variable       typ          min          max",
        "R_pkg            0.0          0.0          0.0",
        "L_pkg            0.0          0.0          0.0",
        "C_pkg            0.0          0.0          0.0",
        "[Pin]  signal_name  model_name",
        f"outp   outp         {MODEL}",
        f"outn   outn         {MODEL}",
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "outp        outn     0V     0ns         0ns         0ns",
        "|",
        f"[Model]          {MODEL}",
        "Model_type       Output",
        "Polarity         Non-Inverting",
        row("C_comp", [c_comp[0], min(c_comp), max(c_comp)], "<16", "<12.4e"),
        "|",
        "| C_comp gives its smallest and largest values as min and max, as IBIS asks.",
        "| [C Comp Corner] gives the value of each corner, tt (typ), ss (min) and ff (max).",
        "[C Comp Corner]",
        "| variable       typ          min          max",
        row("C_comp", c_comp, "<16", "<12.4e"),
        "|",
        row("[Voltage Range]", [figure["vdd"] for figure in figures], "<20", "<12.4g"),
        row("[Temperature Range]", [figure["temp"] for figure in figures], "<20", "<12.4g"),
        "|",
        "| Each pin held low with the other on the fixture, the mean of outp and",
        "| outn, current into the pin",
        "[Pulldown]",
        "| voltage        I(typ)       I(min)       I(max)",
    ]
    lines += [row(volt, currents, "<16.4f", "<12.5e") for volt, currents in zip(volts, pulldown)]
    lines += [
        "|",
        "| Each pin held high, voltage from the corner's vdd down to the pin",
        "[Pullup]",
        "| voltage        I(typ)       I(min)       I(max)",
    ]
    lines += [row(volt, currents, "<16.4f", "<12.5e") for volt, currents in zip(volts, pullup)]
    lines += ["|", "[Ramp]", "| variable       typ              min              max"]
    for edge, label in (("rising", "dV/dt_r"), ("falling", "dV/dt_f")):
        lines.append((f"{label:<16}" + " ".join(f"{dv:.4f}/{dt * 1e12:.3f}p".ljust(16)
                                                for dv, dt in ramps[edge])).rstrip())
    lines.append(f"R_load = {r_fixture:g}")

    for keyword, tables in (("[Rising Waveform]", rising), ("[Falling Waveform]", falling)):
        for label, voltages in tables:
            lines += [
                "|",
                f"| {label}, time from 20 ps before the data edge",
                keyword,
                f"R_fixture = {r_fixture:g}",
                f"V_fixture = {v_fixture:g}",
                f"V_fixture_min = {v_fixture:g}",
                f"V_fixture_max = {v_fixture:g}",
                "| time           V(typ)       V(min)       V(max)",
            ]
            lines += [row(instant, values, "<16.4e", "<12.6f") for instant, values in zip(grid, voltages)]

    lines += [
        "|",
        "[Algorithmic Model]",
        f"Executable Linux_gcc_64 {LIBRARY_NAME} {AMI_NAME}",
        "[End Algorithmic Model]",
        "|",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def ami_text(runs, folders):
    weights = " ".join(f"{run['figures']['post_weight']:.4f}" for run in runs)
    return "\n".join(header(folders) + [
        f"({COMPONENT}",
        '    (Description "Lugvane transmitter FFE, a main tap and one post-cursor tap")',
        "    (Reserved_Parameters",
        '        (AMI_Version (Usage Info) (Type String) (Value "7.0"))',
        "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))",
        "        (GetWave_Exists (Usage Info) (Type Boolean) (Value True))",
        "        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 0))",
        "    )",
        "    (Model_Specific",
        "        (post_code (Usage In) (Type Integer) (Format Range 0 0 7) (Default 0)",
        '            (Description "Post tap code that the controller trained, 0 off to 7 full"))',
        f"        (post_weight (Usage In) (Type Float) (Format Corner {weights})",
        '            (Description "Full post tap current over main tap current at tt, ss and ff"))',
        "    )",
        ")",
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tt", help="driver bench run folder at tt")
    parser.add_argument("ss", help="driver bench run folder at ss")
    parser.add_argument("ff", help="driver bench run folder at ff")
    parser.add_argument("out", help="folder for lugvane.ibs and lugvane_tx.ami")
    args = parser.parse_args(argv)
    folders = [args.tt, args.ss, args.ff]
    try:
        runs = [load_run(folder, corner) for folder, corner in zip(folders, CORNERS)]
        texts = {IBS_NAME: ibs_text(runs, folders), AMI_NAME: ami_text(runs, folders)}
    except (GeneratorError, ValueError, OSError) as error:
        print(f"ibis: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    for name, text in texts.items():
        with open(os.path.join(args.out, name), "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
