#!/usr/bin/env python3
"""Whole lane at one corner: the model steps, then PRBS7 at 16 Gb/s on transistors with the trained codes."""

import os
import sys
import time
import tomllib

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)
sys.path.insert(0, BENCHES)

import model  # noqa: E402
from lugvane import ami, eye, ibis, lanemodel, measure, spice, stimulus  # noqa: E402
from lugvane import model_params as mp  # noqa: E402
from lugvane import netlist as netlist_tools  # noqa: E402

UI = eye.UI
CLOCK = 2 * UI
PHASE_PERIOD = 8 * UI
SETTLE_BITS = eye.SETTLE_BITS
PATTERN_BITS = eye.PATTERN_BITS
LATENCY_BITS = eye.LATENCY_BITS
EDGE = 12e-12
START = 1.0e-9
POWER_UP = 40e-9
WAVE_ROWS = 100
# run on past the last bit by the launch flops and the path to the slicers
LAUNCH_TAIL = 250e-12

# receive streams and their capture
CK2_PERIOD = 8 * UI
STREAMS = 8
# The demux holds a group for up to two ck2 periods before its bits reach the capture flops,
# so the run and the latency search both reach that much further.
DEMUX_TAIL = 2 * CK2_PERIOD
DEMUX_LATENCY_BITS = 16
# capture flop outputs between these fractions of vdd are no bit at all
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8

# steps as they start, for a user who follows the run
PROGRESS_FILE = "progress.txt"

IBIS_FILE = os.path.join(ROOT, "ibis", "lugvane.ibs")
AMI_FILE = os.path.join(ROOT, "ibis", "lugvane_tx.ami")

PHASES = ("ck0", "ck90", "ck180", "ck270")
RX_STREAMS = tuple(f"rx_d{stream}" for stream in range(STREAMS))
CAPTURED = tuple(f"rx_qn{stream}" for stream in range(STREAMS))
LAUNCH_PHASES = ("ck180", "ck270", "ck0", "ck90")

SUPPLIES = {
    "serialiser": "vser",
    "driver": "vdrv",
    "receiver": "vrxd",
    "receive_clock": "vrxc",
}

# vectors that the analysis reads, and nodes kept for inspection
WAVES = ("v(rxdp)", "v(rxdn)", "v(xlane.ck)", "v(xlane.ckb)", "v(ck2)", *(f"v({name})" for name in CAPTURED),
         *(f"i({source})" for source in SUPPLIES.values()))
NODES = ("v(ck0)", "v(xlane.xtxd.ck)", "v(xlane.xtxd.even)", "v(xlane.xtxd.q)", "v(xlane.xtxd.pq)", "v(txdp)",
         "v(txdn)", "v(txcp)", "v(txcn)", "v(rxcp)", "v(rxcn)", "v(xlane.xtxd.vb2)", "v(xlane.xtxd.vcm)",
         "v(xlane.xtxc.vcm)", "v(xlane.xrxc.cmos)", *(f"v({name})" for name in RX_STREAMS))


# model figures under the names that the lane prints beside its own
MODEL_NAMES = {
    "eye_height_mv": "model_eye_height_mv",
    "eye_width_ui": "model_eye_width_ui",
    "ber_log10": "model_ber_log10",
    "noise_mv_rms": "model_noise_mv_rms",
    "jitter_ps_rms": "model_jitter_ps_rms",
    "line_loss_8g_db": "model_line_loss_8g_db",
    "line_delay_ps": "model_line_delay_ps",
    "sample_offset_ps": "model_sample_offset_ps",
    "duty_pct": "model_duty_pct",
}


class Progress:
    """Each step as it starts, with the time since the bench began, on stderr and in the run folder."""

    def __init__(self, work, clock=time.monotonic):
        self.path = os.path.join(work, PROGRESS_FILE)
        self.clock = clock
        self.started = clock()
        with open(self.path, "w"):
            pass

    def __call__(self, step):
        minutes, seconds = divmod(int(self.clock() - self.started), 60)
        line = f"lane {minutes:3d}:{seconds:02d}  {step}"
        with open(self.path, "a") as handle:
            handle.write(line + "\n")
        print(line, file=sys.stderr, flush=True)


def ami_steps(params, trained, corner, work):
    """Eye through the AMI library with the trained post code, from the IBIS driver on the model's channel."""
    for path in (IBIS_FILE, AMI_FILE):
        if not os.path.isfile(path):
            raise ami.AmiError(f"{os.path.relpath(path, ROOT)} is missing")
    view = ibis.corner_view(IBIS_FILE, corner)
    weight = ibis.ami_parameters(AMI_FILE, corner)["post_weight"]
    return ami.lane_eye(params, view, trained["code_post"], weight, eye.lane_sequence(), work)


def load_timing(path=os.path.join(ROOT, "benches", "lane_trims.toml")):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if set(table) != {"timing"}:
        raise spice.SimulationError("lane_trims.toml must hold only a [timing] table, because the codes "
                                    "come from training")
    return table["timing"]


def lane_codes(trained):
    """The controller's codes under the names that build_deck takes."""
    return {
        "dcc_data": trained["code_dcc_data"],
        "dcc_clock": trained["code_dcc_clock"],
        "post": trained["code_post"],
        "deskew": trained["code_deskew"],
        "slicer_rise": trained["code_trim_rise"],
        "slicer_fall": trained["code_trim_fall"],
    }


def code_bits(value, width):
    if not 0 <= value < (1 << width):
        raise spice.SimulationError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def tie_lines(name, bits):
    """Static code inputs, tied to the IP's own rails as the register block's outputs would be."""
    lines = []
    for index, bit in enumerate(bits):
        rail = "vdd_ser" if bit else "0"
        lines.append(f"rtie_{name}{index} {name}{len(bits) - 1 - index} {rail} 1")
    return lines


def stream_bits(sequence, stream):
    """Bits of one 2 Gb/s stream: even serialiser streams 0..3, odd ones 4..7."""
    parity = stream // 4
    slot = stream % 4
    return sequence[2 * slot + parity::8]


def launched_bits(sequence, stream):
    """Bit that the flop of one stream launches at each rising edge of its phase.

    The flops on ck0 and ck90 (streams 2, 3, 6 and 7) launch bit 0 twice, so bit k of every
    stream reaches its tx_mux4 window in phase period k + 1.
    """
    bits = stream_bits(sequence, stream)
    return np.concatenate((bits[:1], bits)) if stream % 4 >= 2 else bits


def bias_deck(header, cells, main_tap, post_code, settle):
    """Power-up of one driver on its channel, whose end state seeds the lane's bias nodes.

    A DC operating point of this deck does not converge at ff (gmin and source stepping give up at
    iref), so the supplies and both references ramp up over 2 ns and the state is read after
    settle. At ff with the post tap at code 3 the run stopped on a time step too small in the
    slices unless its steps are held to 5 ps. The receive clock buffer rides along to find its self-biased trip points.
    """
    code = " ".join("vdd" if bit else "0" for bit in code_bits(post_code, 3))
    return "\n".join([
        "* driver bias point",
        f".include {header}",
        f".include {cells}",
        f".include {main_tap}",
        f".include {os.path.join(ROOT, 'spice', 'channel.sp')}",
        "vdd vdd 0 pwl(0 0 2n {vdd})",
        "iref vdd iref pwl(0 0 2n 20u)",
        "vref vref 0 pwl(0 0 2n 0.35)",
        "xmain vdd 0 vdd vdd vdd vb2 vbn outp outn vdd 0 drv_slice_x4",
        f"xtap 0 vdd {code} vb2 vbn outp outn vdd 0 drv_slice",
        "xbias iref vref vcm vb2 vb2_rep vbn isense_p isense_n vdd 0 drv_bias",
        "xabs isense_p isense_n vb2 vb2_rep 0 vdd vdd 0 absorber",
        "xterm outp outn vcm drv_term",
        "xline outp outn farp farn channel",
        "xfar farp farn farcm 0 rx_term",
        "xbuf vref vref buf_ck buf_ckb vdd 0 cml2cmos",
        ".option method=gear klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {settle * 1e9:.0f}n 0 5p uic",
        "linearize",
        "wrdata bias_point.txt all",
        ".endc",
        ".end",
    ]) + "\n"


def initial_conditions(point):
    """Bias and channel nodes of both transmitters, from the driver's power-up."""
    lanes = {
        "data": {"top": "xlane.xtxd.", "outp": "txdp", "outn": "txdn", "farp": "rxdp", "farn": "rxdn",
                 "channel": "xchd.", "farcm": "xlane.xrxd.vcm"},
        "clock": {"top": "xlane.xtxc.", "outp": "txcp", "outn": "txcn", "farp": "rxcp", "farn": "rxcn",
                  "channel": "xchc.", "farcm": "xlane.xrxc.vcm"},
    }
    bias = ("vb2", "vb2_rep", "vbn", "vcm", "isense_p", "isense_n")
    lines = []
    for names in lanes.values():
        for node, value in point.items():
            if "#" in node:
                continue
            if node in bias or node.startswith(("xbias.", "xabs.")):
                target = names["top"] + node
            elif node in ("outp", "outn", "farp", "farn", "farcm"):
                target = names[node]
            elif node.startswith("xline."):
                target = names["channel"] + node[len("xline."):]
            elif node.startswith(("xbuf.x", "xbuf.y")) and names["top"] == "xlane.xtxc.":
                target = "xlane.xrxc." + node
            else:
                continue
            lines.append(f".ic v({target})={value:.6g}")
    if not any("vb2)" in line for line in lines):
        raise spice.SimulationError("the driver's operating point holds no vb2")
    return lines


def build_deck(header, cells, main_tap, vdd, codes, timing, sequence, stop, conditions):
    low, high = vdd, 0.0  # every source feeds an inverter, so it is written inverted
    clock_start = START
    phase_start = clock_start + float(timing.get("phase_offset_ps", 0.0)) * 1e-12
    lines = [
        "* Lugvane lane bench",
        f".include {header}",
        f".include {cells}",
        f".include {main_tap}",
    ]
    for level in ("channel", "tx_data", "tx_clock", "rx_data", "rx_clock", "lane"):
        lines.append(f".include {os.path.join(ROOT, 'spice', level + '.sp')}")
    lines += [
        "",
        "* supplies",
        "vbench vb 0 {vdd}",
        "vser vdd_ser 0 {vdd}",
        "vdrv vdd_drv 0 {vdd}",
        "vrxd vdd_rxd 0 {vdd}",
        "vrxc vdd_rxc 0 {vdd}",
        "",
        "* references at the boundary",
        "iref_d vb iref_data 20u",
        "iref_c vb iref_clock 20u",
        "vref vref 0 0.35",
        "",
        "* quadrature 8 GHz clocks at 45% and 2 GHz phases at 48%",
    ]
    lines.append(f"vcki cki_src 0 {stimulus.pwl_clock(CLOCK, 0.45, EDGE, low, high, clock_start, stop)}")
    lines.append(f"vckq ckq_src 0 {stimulus.pwl_clock(CLOCK, 0.45, EDGE, low, high, clock_start + UI / 2, stop)}")
    lines.append("xinv_cki 0 vb cki_src cki INVx4_ASAP7_75t_L")
    lines.append("xinv_ckq 0 vb ckq_src ckq INVx4_ASAP7_75t_L")
    for index, phase in enumerate(PHASES):
        start = phase_start + index * 2 * UI
        lines.append(f"v{phase} {phase}_src 0 {stimulus.pwl_clock(PHASE_PERIOD, 0.48, EDGE, low, high, start, stop)}")
        lines.append(f"xinv_{phase} 0 vb {phase}_src {phase} INVx4_ASAP7_75t_L")

    # Each stream leaves a kit flop on the phase opposite its tx_mux4 window, with no clock tree.
    # The gearbox launches one phase earlier, on the phase that shuts the window, behind the
    # logic's own tree (about 110 ps at the flow's slow corner), so this bench does not simulate
    # the earliest change that the product makes (signoff/pending, review:tx_stream_launch).
    # The flop's QN undoes the inverter, so these sources are written true.
    lines += ["", "* eight 2 Gb/s streams from kit flops"]
    for stream in range(8):
        phase = LAUNCH_PHASES[stream % 4]
        first_edge = phase_start + PHASES.index(phase) * 2 * UI
        source = stimulus.pwl_nrz(launched_bits(sequence, stream), PHASE_PERIOD, EDGE, 0.0, vdd,
                                  t0=first_edge - PHASE_PERIOD / 2)
        lines.append(f"vd{stream} d{stream}_src 0 {source}")
        lines.append(f"xinv_d{stream} 0 vb d{stream}_src d{stream}_n INVx4_ASAP7_75t_L")
        lines.append(f"xflop_d{stream} 0 vb {phase} d{stream}_n d{stream} DFFHQNx1_ASAP7_75t_L")
    lines += ["", "* trim codes"]
    lines += tie_lines("dccd", code_bits(codes["dcc_data"], 5))
    lines += tie_lines("dccc", code_bits(codes["dcc_clock"], 5))
    lines += tie_lines("post", code_bits(codes["post"], 3))
    lines += tie_lines("dsk", code_bits(codes["deskew"], 6))
    lines += tie_lines("rise", code_bits(codes["slicer_rise"], 6))
    lines += tie_lines("fall", code_bits(codes["slicer_fall"], 6))
    lines.append("rtie_en en vdd_ser 1")
    lines.append("rtie_cal cal 0 1")
    lines += [
        "",
        "* lane and channels",
        "xlane d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 cki ckq",
        "+ dccd4 dccd3 dccd2 dccd1 dccd0 dccc4 dccc3 dccc2 dccc1 dccc0 post2 post1 post0",
        "+ dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 rise5 rise4 rise3 rise2 rise1 rise0 fall5 fall4 fall3 fall2 fall1 fall0",
        "+ cal en iref_data iref_clock vref",
        "+ txdp txdn txcp txcn rxdp rxdn rxcp rxcn " + " ".join(RX_STREAMS) + " ck2",
        "+ vdd_ser vdd_drv vdd_rxd vdd_rxc 0 lane",
        "xchd txdp txdn rxdp rxdn channel",
        "xchc txcp txcn rxcp rxcn channel",
        "",
        "* rx_deser's input flops, on the bench supply so the IP's energy leaves them out",
        *[f"xcap{stream} 0 vb ck2 rx_d{stream} rx_qn{stream} DFFLQNx1_ASAP7_75t_L" for stream in range(STREAMS)],
        "",
        "* bias and channel start from the driver's power-up",
        *conditions,
        # We keep only the vectors that are written, because all 14,000 unknowns of the lane at every
        # time point come to over a gigabyte. KLU factors the lane's matrix in under a third of Sparse's time.
        ".save " + " ".join(WAVES + NODES),
        f".tran 1p {stop * 1e12:.1f}p 0 {timing['max_step_ps']}p uic",
        ".option method=gear klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata lane_waves.txt " + " ".join(WAVES),
        "wrdata lane_nodes.txt " + " ".join(NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stop_time(total_bits):
    return START + LAUNCH_TAIL + total_bits * UI + DEMUX_TAIL


def serial_position(stream):
    """Place of a stream's bit in its group of eight, as rx_deser orders the streams."""
    return 2 * (stream % 4) + stream // 4


def assemble(groups):
    """Serial bits from the groups that ck2 captured, one row a group and one column a stream."""
    groups = np.asarray(groups)
    if groups.ndim != 2 or groups.shape[0] == 0 or groups.shape[1] != STREAMS:
        raise ValueError(f"groups must be a non-empty array of {STREAMS} streams, got shape {groups.shape}")
    serial = np.empty_like(groups)
    for stream in range(STREAMS):
        serial[:, serial_position(stream)] = groups[:, stream]
    return serial.ravel()


def captured_groups(time, vdd, ck2, outputs, read_delay, after):
    """Falling ck2 edges after `after` and the group that the capture flops took at each, read
    from QN `read_delay` later."""
    if len(outputs) != STREAMS:
        raise ValueError(f"{len(outputs)} capture flop outputs, expected {STREAMS}")
    falls = measure.crossings(time, ck2, vdd / 2, -1)
    falls = falls[(falls > after) & (falls + read_delay < time[-1])]
    if falls.size < 3:
        raise ValueError("ck2 has fewer than three falling edges after settling")
    periods = np.diff(falls)
    if np.any(np.abs(periods - CK2_PERIOD) > measure.PERIOD_TOLERANCE * CK2_PERIOD):
        raise ValueError(f"ck2 periods run from {periods.min():.4g} to {periods.max():.4g} s, "
                         f"not {CK2_PERIOD:.4g} s")
    levels = np.column_stack([np.interp(falls + read_delay, time, measure._trace(time, wave, name)[1])
                              for name, wave in zip(CAPTURED, outputs)])
    between = (levels > LOW_LEVEL * vdd) & (levels < HIGH_LEVEL * vdd)
    if between.any():
        group, stream = np.argwhere(between)[0]
        raise ValueError(f"rx_qn{stream} sits at {levels[group, stream]:.3f} V "
                         f"{read_delay * 1e12:.0f} ps after the ck2 edge at {falls[group]:.4g} s")
    return falls, (levels < vdd / 2).astype(np.int8)


def start_phase(first_bit):
    """rx_div's start phase from the sent bit that opens a received group, in two-bit steps.

    An odd bit means the rising-edge slicer took the odd bits, which the slip also absorbs, so it
    counts with the even bit before it.
    """
    return (int(first_bit) % 8) // 2


def compare_streams(sequence, falls, groups, max_shift):
    """Errors of the captured streams against the bits sent, as the word slip would align them.

    Each group's bits are taken to be one UI apart, ending one UI before the capture edge. The
    latency search runs over every bit position, so it tries each of rx_div's four start phases
    and the parity of the slicers, and its best count stands even when no position matches.
    """
    received = assemble(groups)
    first = int(round((falls[0] - STREAMS * UI - START) / UI))
    window = received[: PATTERN_BITS + max_shift]
    if len(window) < PATTERN_BITS + max_shift:
        raise spice.SimulationError(f"only {len(window)} captured bits after settling")
    result = measure.compare_bits(sequence[first:], window, max_shift)
    if result["compared"] < PATTERN_BITS:
        raise spice.SimulationError(f"only {result['compared']} bits compared")
    result["phase"] = start_phase(first - result["shift"])
    return result


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    timing = load_timing()
    work = spice.work_dir()
    progress = Progress(work)

    model_figures, trained, params = model.model_steps(work, progress)
    if trained is None:
        raise lanemodel.ModelError("the model steps stopped before training")
    codes = lane_codes(trained)
    progress("AMI eye")
    ami_figures = ami_steps(params, trained, spice.corner_param("corner"), work)

    sequence = eye.lane_sequence()
    total_bits = sequence.size
    stop = stop_time(total_bits)

    main_tap = os.path.join(work, "drv_slice_x4.sp")
    with open(netlist) as handle:
        cells_text = handle.read()
    with open(main_tap, "w") as handle:
        handle.write(netlist_tools.parallel_cell(cells_text, "drv_slice", 4))
    progress("driver power-up on transistors")
    spice.run(bias_deck(header, netlist, main_tap, codes["post"], POWER_UP), "bias")
    point = spice.final_state(os.path.join(work, "bias_point.txt"))
    deck = build_deck(header, netlist, main_tap, vdd, codes, timing, sequence, stop, initial_conditions(point))
    progress(f"transistor lane, {total_bits} bits of PRBS7")
    spice.run(deck, "lane")
    waves = spice.read_named(os.path.join(work, "lane_waves.txt"), WAVE_ROWS)

    progress("bits, eyes and energy")
    figures = analyse(waves, sequence, vdd, timing)
    figures.update(compare(model_figures, figures, ami_figures))
    progress("done")
    for name, value in figures.items():
        print(f"{name} = {value}")


def compare(model_figures, figures, ami_figures):
    """The model's and the AMI library's figures beside the transistor lane's, and how far their eyes are off."""
    result = {MODEL_NAMES.get(name, name): value for name, value in model_figures.items()}
    result["model_height_err_pct"] = round(eye.error_pct(model_figures["eye_height_mv"],
                                                         figures["eye_height_mv"]), 2)
    result["model_width_err_pct"] = round(eye.error_pct(model_figures["eye_width_ui"],
                                                        figures["eye_width_ui"]), 2)
    result["ami_eye_height_mv"] = ami_figures["eye_height_mv"]
    result["ami_eye_width_ui"] = ami_figures["eye_width_ui"]
    result["ami_height_err_pct"] = round(eye.error_pct(ami_figures["eye_height_mv"], figures["eye_height_mv"]), 2)
    result["ami_width_err_pct"] = round(eye.error_pct(ami_figures["eye_width_ui"], figures["eye_width_ui"]), 2)
    return result


def analyse(waves, sequence, vdd, timing):
    time = waves["time"]
    figures = {}

    # bits captured on ck2 after settling
    missing = [name for name in ("v(ck2)", *(f"v({name})" for name in CAPTURED)) if name not in waves]
    if missing:
        raise spice.SimulationError(f"no wave of {', '.join(missing)}")
    read_delay = float(timing.get("capture_read_ps", 250.0)) * 1e-12
    settle_time = START + SETTLE_BITS * UI
    falls, groups = captured_groups(time, vdd, waves["v(ck2)"], [waves[f"v({name})"] for name in CAPTURED],
                                    read_delay, settle_time + STREAMS * UI)
    result = compare_streams(sequence, falls, groups, LATENCY_BITS + DEMUX_LATENCY_BITS)
    figures["prbs_errors"] = result["errors"]
    figures["prbs_bits"] = result["compared"]
    figures["latency_bits"] = result["shift"]
    figures["rx_div_phase"] = result["phase"]

    # eye at the slicer input
    vdiff = waves["v(rxdp)"] - waves["v(rxdn)"]
    opening = eye.compared_eye(time, vdiff, sequence, START)
    figures["eye_height_mv"] = opening["eye_height_mv"]
    figures["eye_width_ui"] = opening["eye_width_ui"]

    # eye where the slicer clocks sample it
    t_bits = opening["t_first"] + SETTLE_BITS * UI
    samples = []
    for clock in ("v(xlane.ck)", "v(xlane.ckb)"):
        rises = measure.crossings(time, waves[clock], vdd / 2, 1)
        rises = rises[rises > t_bits]
        phase = eye.sampling_phase(rises, UI, t_bits)
        parity = eye.sampled_parity(rises, UI, t_bits, phase)
        samples.append(eye.sampling_margin(time, vdiff, sequence[SETTLE_BITS:], UI, t_bits, phase, parity))
    height, early, late = eye.worst_sampling(samples)
    figures["sample_height_mv"] = round(height * 1e3, 2)
    figures["sample_margin_early_ps"] = round(early * 1e12, 2)
    figures["sample_margin_late_ps"] = round(late * 1e12, 2)
    # the rising-edge slicer's instant from the middle of its open window, later is positive
    figures["sample_offset_ps"] = round((samples[0][1] - samples[0][2]) / 2 * 1e12, 2)

    # Energy and block power from settling to the last bit's launch, so the demux tail with its
    # idle line is left out and the figures keep their old window.
    t_start, t_stop = settle_time, START + LAUNCH_TAIL + sequence.size * UI
    currents = [waves[f"i({source})"] for source in SUPPLIES.values()]
    energy = measure.energy_pj_per_bit(time, [vdd] * len(currents), currents, t_start, t_stop, 1 / UI)
    figures["energy_pj"] = round(energy, 4)
    for block, source in SUPPLIES.items():
        power = measure.power_mw(time, [vdd], [waves[f"i({source})"]], t_start, t_stop)
        figures[f"power_{block}_mw"] = round(power, 3)
    return figures


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (spice.SimulationError, netlist_tools.NetlistError, lanemodel.ModelError, mp.ParamsError, ami.AmiError,
            model.characterise.slicer.BenchError, model.characterise.dcc.BenchError, ValueError,
            OSError) as error:
        sys.exit(f"lane: {error}")
