"""Controller unit benches in Icarus, and the reader of the figures they print."""

import os
import shutil
import subprocess

import pytest

from lugvane import logic
from lugvane.prbs import prbs7

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "logic")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# figure reader

def test_reads_a_clean_reset_run():
    assert logic.figures(case("logic_reset_clean.txt"), ["unknown_outputs"]) == {"unknown_outputs": 0}


def test_reads_a_count_that_is_not_zero():
    assert logic.figures(case("logic_reset_unknown.txt"), ["unknown_outputs"]) == {"unknown_outputs": 12}


def test_reads_a_line_with_a_note_after_the_number():
    assert logic.figures("dcc_0 = 12 trip 12\n", ["dcc_0"]) == {"dcc_0": 12}


@pytest.mark.parametrize("name", ["logic_reset_assertion.txt", "logic_reset_garbled.txt",
                                  "logic_reset_twice.txt"])
def test_refuses_a_bad_run(name):
    with pytest.raises(logic.LogicError):
        logic.figures(case(name), ["unknown_outputs"])


def test_refuses_a_missing_figure_or_output():
    with pytest.raises(logic.LogicError):
        logic.figures(case("logic_reset_clean.txt"), ["unknown_outputs", "cause"])
    with pytest.raises(logic.LogicError):
        logic.figures(None, ["unknown_outputs"])
    with pytest.raises(logic.LogicError):
        logic.run(os.path.join(BUILD, "no_such_bench.vvp"))


# benches

@pytest.fixture(scope="module")
def images():
    return {bench: logic.build(bench, BUILD) for bench in ("prbs", "loopback", "bringup", "reset", "settings")}


def test_reset_leaves_no_unknown_output(images):
    assert logic.figures(logic.run(images["reset"]), ["unknown_outputs"])["unknown_outputs"] == 0


def test_prbs_generator_and_checker(images):
    names = ["prbs7_mismatches", "prbs15_mismatches"]
    for length in (7, 15):
        names += [f"prbs{length}_{kind}_errors" for kind in ("clean", "one_flip", "zero", "one")]
    text = logic.run(images["prbs"])
    result = logic.figures(text, names)
    assert result["prbs7_mismatches"] == 0
    assert result["prbs15_mismatches"] == 0

    # the generator's first word follows the seed's seven bits of the project's PRBS7
    bits = prbs7(39)[7:]
    first = next(line for line in text.splitlines() if line.startswith("prbs7_first_word"))
    assert int(first.split("=")[1], 16) == sum(int(bit) << index for index, bit in enumerate(bits))

    # 200 checked words: one flipped bit a word, or a stuck lane at about half of 6400 bits
    for length in (7, 15):
        assert result[f"prbs{length}_clean_errors"] == 0
        assert result[f"prbs{length}_one_flip_errors"] == 200
        for kind in ("zero", "one"):
            assert 2800 < result[f"prbs{length}_{kind}_errors"] < 3600


# receive clock phases over one word, each with its own bit offset into the stream, and the
# divider's four start phases four times each
PHASES = [(3.0 + 125.0 * k + 7.8 * (k % 4), (k * 7) % 64, k // 4, 0.0) for k in range(16)]

# ck_word a femtosecond either side of the ck0 edge it shares
PHASES += [(700.0, 13, 1, -0.001), (700.0, 13, 1, 0.001)]


@pytest.mark.parametrize("phase, skip, start, word_skew", PHASES)
def test_gearbox_to_deserialiser(images, phase, skip, start, word_skew):
    names = ["order_matches", "slip", "words_checked", "word_mismatches", "read_gaps", "overflow",
             "underflow", "latency_words"]
    plusargs = [f"+phase={phase}", f"+skip={skip}", f"+start={start}", f"+word_skew={word_skew}"]
    result = logic.figures(logic.run(images["loopback"], plusargs), names)
    assert result["order_matches"] == 1
    assert result["words_checked"] == 80
    assert result["word_mismatches"] == 0
    assert result["read_gaps"] == 0
    assert result["overflow"] == 0
    assert result["underflow"] == 0
    assert 3.0 < result["latency_words"] < 7.0


BRING_UP = [
    (0, {"link_up": 1, "cause": 0}),
    (1, {"link_up": 0, "cause": 3, "cause_lane": 1, "cause_slicer": 0}),
    (2, {"link_up": 0, "cause": 2, "cause_lane": 2}),
    (3, {"link_up": 0, "cause": 4, "cause_lane": 0}),
    (4, {"link_up": 1, "cause": 0}),
    (5, {"link_up": 1, "cause": 0}),
    (6, {"link_up": 0, "cause": 9, "cause_lane": 0}),
    (7, {"link_up": 0, "cause": 2, "cause_lane": 2}),
]


@pytest.mark.parametrize("fault, expected", BRING_UP)
def test_bring_up(images, fault, expected):
    names = ["link_up", "cause", "cause_lane", "cause_slicer", "post_0", "post_1", "deskew_0",
             "deskew_1", "dcc_0", "dcc_2", "trim_rise_0", "trim_fall_1", "errors_0", "errors_1"]
    result = logic.figures(logic.run(images["bringup"], [f"+case={fault}"]), names)
    for name, value in expected.items():
        assert result[name] == value, name
    if expected["link_up"]:
        # The behavioural lane's widest window is at post code 2, centred at 30 and 24. Noise
        # after each deskew write (case 4) and a neighbouring eye at the top codes (case 5)
        # must not move it.
        assert (result["post_0"], result["post_1"]) == (2, 2)
        assert (result["deskew_0"], result["deskew_1"]) == (30, 24)
        assert abs(result["dcc_0"] - 12) <= 1 and abs(result["dcc_2"] - 15) <= 1
        assert abs(result["trim_rise_0"] - 27) <= 1 and abs(result["trim_fall_1"] - 30) <= 1
        assert result["errors_0"] == 0 and result["errors_1"] == 0


SETTINGS = ["settings_checks", "settings_timing_writes", "settings_word_writes", "settings_mismatches",
            "settings_read_mismatches"]


def test_every_lane_copy_of_the_settings_follows_the_register_block(images):
    result = logic.figures(logic.run(images["settings"]), SETTINGS)
    assert result["settings_timing_writes"] == 20 and result["settings_word_writes"] == 20
    assert result["settings_checks"] > 200
    assert result["settings_mismatches"] == 0
    assert result["settings_read_mismatches"] == 0


def test_settings_bench_finds_a_lane_copy_with_swapped_fields(tmp_path):
    """The deliberate test bug in tests/cases, applied to a copy of the RTL."""
    rtl = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), rtl)
    patch = os.path.join(CASES, "settings_fields_swapped.patch")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", patch], check=True)
    image = str(tmp_path / "settings.vvp")
    sources = sorted(str(path) for path in rtl.glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "settings_tb",
                    os.path.join(ROOT, "tests", "logic", "settings_tb.sv"), *sources], check=True)
    result = logic.figures(logic.run(image), SETTINGS)
    # every lane differs from the first timing write with unequal fields until the end
    assert result["settings_mismatches"] >= 8 * 100
    assert result["settings_read_mismatches"] == 0
