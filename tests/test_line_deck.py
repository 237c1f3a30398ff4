import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def reset_ratios(rtl):
    """K_up and K_down as the register block's reset branch loads them."""
    found = {}
    for name in ("k_up", "k_down"):
        values = re.findall(rf"^\s*{name}\s*<=\s*5'd(\d+)\s*;", rtl, re.M)
        if len(values) != 1:
            raise ValueError(f"{len(values)} reset values of {name} in the RTL")
        found[name] = int(values[0])
    return found


def deck_ratios(deck):
    """K_up and K_down of the line deck's hand-offs."""
    lines = [line for line in deck.splitlines() if re.match(r"\.param\s+k_up\s*=", line)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} .param lines for k_up in the deck")
    match = re.fullmatch(r"\.param\s+k_up\s*=\s*(\d+)\s+k_down\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise ValueError(f"unparsed line: {lines[0]!r}")
    return {"k_up": int(match.group(1)), "k_down": int(match.group(2))}


def test_line_deck_hands_off_with_the_reset_ratios():
    rtl = reset_ratios((ROOT / "rtl" / "dll_regs.sv").read_text())
    deck = deck_ratios((ROOT / "benches" / "line.sp").read_text())
    assert deck == rtl


def test_line_deck_codes_follow_the_parameters():
    deck = (ROOT / "benches" / "line.sp").read_text()
    sources = [line for line in deck.splitlines() if re.match(r"v(fine|next)\d+ ", line)]
    assert len(sources) == 32
    for line in sources:
        assert "after_up" in line and "after_down" in line, line


def test_ratio_readers_known_answers():
    rtl = "if (!rst_n) begin\n    k_up    <= 5'd10;\n    k_down  <= 5'd12;\nend else k_up <= wdata[4:0];\n"
    assert reset_ratios(rtl) == {"k_up": 10, "k_down": 12}
    assert deck_ratios("* ratios\n.param k_up=12 k_down=10\n") == {"k_up": 12, "k_down": 10}
    assert reset_ratios(rtl) != deck_ratios(".param k_up=10 k_down=11\n")


def test_ratio_readers_refuse_missing_or_garbled_input():
    for rtl in ("k_up <= 5'd11;\n", "k_up <= 5'd11;\nk_up <= 5'd11;\nk_down <= 5'd11;\n"):
        with pytest.raises(ValueError):
            reset_ratios(rtl)
    for deck in ("", ".param k_up=11\n", ".param k_up=eleven k_down=11\n",
                 ".param k_up=11 k_down=11\n.param k_up=11 k_down=11\n"):
        with pytest.raises(ValueError):
            deck_ratios(deck)
