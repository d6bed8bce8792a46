import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "divider_alone.sp"
RTL = ROOT / "rtl" / "budiv_ctrl.sv"
BENCH = ROOT / "tests" / "cases" / "ctrl_words_tb.sv"
WORD_NETS = [f"match_hi{i}" for i in range(8)] + [f"match_lo{i}" for i in range(8)]


class WordError(Exception):
    pass


def word_section(text):
    """The deck's lines from its MATCH WORDS label to the next section label."""
    lines = text.splitlines()
    try:
        start = lines.index("* MATCH WORDS")
    except ValueError:
        raise WordError("the deck has no MATCH WORDS section")
    section = []
    for line in lines[start + 1:]:
        if re.fullmatch(r"\* [A-Z][A-Z ]+", line):
            break
        section.append(line)
    if not any(line.startswith("vmh") for line in section):
        raise WordError("the MATCH WORDS section has no word sources")
    return "\n".join(section)


def deck_words(section, folder):
    """Match words that the deck's sources set at every ratio, from one ngspice operating point each."""
    words = {}
    for ratio in range(64):
        deck = folder / f"words_{ratio}.sp"
        deck.write_text("\n".join(["* words", ".param vdd=1", f".param ratio={ratio}", section, ".control", "op",
                                   "print " + " ".join(f"v({net})" for net in WORD_NETS), ".endc", ".end", ""]))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        values = dict(re.findall(r"^v\((match_\w+)\) = (\S+)$", run.stdout, re.M))
        if run.returncode != 0 or set(values) != set(WORD_NETS):
            raise WordError(f"ngspice gave no words at ratio {ratio}: {(run.stdout + run.stderr)[-300:]}")
        bits = {net: round(float(value)) for net, value in values.items()}
        if any(bit not in (0, 1) for bit in bits.values()):
            raise WordError(f"a word bit is not a logic level at ratio {ratio}: {values}")
        high = "".join(str(bits[f"match_hi{i}"]) for i in reversed(range(8)))
        low = "".join(str(bits[f"match_lo{i}"]) for i in reversed(range(8)))
        words[ratio] = (high, low)
    return words


def logic_outputs(folder, rtl=RTL, bench=BENCH):
    """Match words and filter units of the control logic at every ratio in both bands, from its RTL in Icarus."""
    program = folder / "ctrl_words.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(rtl), str(bench)], check=True)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    words, units = {}, {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"([01]) (\d+) ([01]{8}) ([01]{8}) ([01]{4})", line.strip())
        if match:
            band, ratio = int(match[1]), int(match[2])
            if band == 0:
                words[ratio] = (match[3], match[4])
            elif words.get(ratio) != (match[3], match[4]):
                raise WordError(f"the match words at ratio {ratio} change with band")
            units[band, ratio] = match[5]
    if sorted(words) != list(range(64)) or len(units) != 128:
        raise WordError(f"the logic printed words for {len(words)} of 64 ratios and units for {len(units)} of 128")
    return words, units


def logic_words(folder):
    return logic_outputs(folder)[0]


def differences(deck, logic):
    return [ratio for ratio in range(64) if deck[ratio] != logic[ratio]]


def caught(section, folder, logic):
    """A deck whose words differ from the logic's, or that sets no logic level, is caught."""
    try:
        return bool(differences(deck_words(section, folder), logic))
    except WordError:
        return True


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    for tool in ("iverilog", "vvp", "ngspice"):
        assert shutil.which(tool), f"missing tool: {tool}"
    return logic_outputs(tmp_path_factory.mktemp("logic"))


@pytest.fixture(scope="module")
def logic(outputs):
    return outputs[0]


def test_deck_words_equal_logic(logic, tmp_path):
    deck = deck_words(word_section(DECK.read_text()), tmp_path)
    assert differences(deck, logic) == []


def test_known_words(logic):
    # ratio 9: word_hi 10 has state 4, upper part 1; word_lo 9 has state 3, upper part 0
    assert logic[9] == ("00000000", "11111111")
    assert logic[2] == logic[0] == logic[1] == ("11111001", "11111000")


def test_wrong_state_is_found(logic, tmp_path):
    # a state one lower than the logic's
    section = word_section(DECK.read_text()).replace("floor(word_hi/2) - 1", "floor(word_hi/2) - 2")
    assert caught(section, tmp_path, logic)


def test_swapped_words_are_found(logic, tmp_path):
    # the two words' sources exchanged, each still driving its own resistor
    lines = word_section(DECK.read_text()).splitlines()
    swapped = "\n".join(line.replace("mhsrc", "swap").replace("mlsrc", "mhsrc").replace("swap", "mlsrc")
                        if line.startswith("v") else line for line in lines)
    assert caught(swapped, tmp_path, logic)


@pytest.mark.parametrize("text", ["", "* MATCH WORDS\n* INPUT CLOCK\n", "vmh0 a 0 1\n"])
def test_missing_section_fails(text):
    with pytest.raises(WordError):
        word_section(text)


def test_garbled_source_fails(tmp_path):
    section = word_section(DECK.read_text()).replace("{vdd*(word_hi - 2*floor(word_hi/2))}", "{vdd*(word_hi - )}")
    with pytest.raises(WordError):
        deck_words(section, tmp_path)


# FILTER UNITS

def unit_count(band, ratio):
    """Units in use: three in the low band and six in the high band, at every ratio."""
    return 6 if band else 3


def unit_pins(count):
    """unit5 unit4 unit3 unit2, as the bench prints the vector; units 0 and 1 are always in use."""
    return "".join("1" if count >= need else "0" for need in (6, 6, 4, 3))


def unit_differences(units):
    return [(band, ratio) for band in (0, 1) for ratio in range(64)
            if units[band, ratio] != unit_pins(unit_count(band, ratio))]


def test_units_equal_table(outputs):
    assert unit_differences(outputs[1]) == []


def test_known_units(outputs):
    units = outputs[1]
    assert [units[0, n] for n in (0, 11, 12, 63)] == ["0001", "0001", "0001", "0001"]
    assert [units[1, n] for n in (0, 21, 22, 63)] == ["1111", "1111", "1111", "1111"]


def test_table_counts():
    assert [unit_count(0, n) for n in (0, 1, 2, 10, 12, 16, 63)] == [3] * 7
    assert [unit_count(1, n) for n in (0, 16, 21, 22, 32, 63)] == [6] * 6
    assert [unit_pins(n) for n in (2, 3, 4, 6)] == ["0000", "0001", "0011", "1111"]


@pytest.mark.parametrize("old, new", [("band ? 3'd6 : 3'd3", "band ? 3'd6 : 3'd4"),
                                      ("band ? 3'd6 : 3'd3", "band ? 3'd3 : 3'd6"),
                                      ("band ? 3'd6 : 3'd3", "(ratio_clamped > 6'd16) ? 3'd6 : 3'd3"),
                                      ("assign unit[2] = units >= 3'd3", "assign unit[2] = units >= 3'd4")])
def test_wrong_count_is_found(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    wrong = tmp_path / "budiv_ctrl.sv"
    wrong.write_text(text.replace(old, new))
    assert unit_differences(logic_outputs(tmp_path, wrong)[1])


@pytest.mark.parametrize("old, new", [(' %b", b, r', '", b, r'), ("for (int b = 0; b < 2; b++)", "for (int b = 0; b < 1; b++)"),
                                      ("r < 64", "r < 63")])
def test_missing_outputs_fail(tmp_path, old, new):
    text = BENCH.read_text()
    assert old in text
    bench = tmp_path / "tb.sv"
    bench.write_text(text.replace(old, new))
    with pytest.raises(WordError):
        logic_outputs(tmp_path, bench=bench)
