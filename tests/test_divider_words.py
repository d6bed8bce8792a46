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


def logic_words(folder):
    """Match words of the control logic at every ratio, from its RTL in Icarus."""
    program = folder / "ctrl_words.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(RTL), str(BENCH)], check=True)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    words = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\d+) ([01]{8}) ([01]{8})", line.strip())
        if match:
            words[int(match[1])] = (match[2], match[3])
    if sorted(words) != list(range(64)):
        raise WordError(f"the logic printed words for {len(words)} of 64 ratios")
    return words


def differences(deck, logic):
    return [ratio for ratio in range(64) if deck[ratio] != logic[ratio]]


def caught(section, folder, logic):
    """A deck whose words differ from the logic's, or that sets no logic level, is caught."""
    try:
        return bool(differences(deck_words(section, folder), logic))
    except WordError:
        return True


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    for tool in ("iverilog", "vvp", "ngspice"):
        assert shutil.which(tool), f"missing tool: {tool}"
    return logic_words(tmp_path_factory.mktemp("logic"))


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
