import re
from pathlib import Path

import pytest

from laupix import model, trim
from laupix.ngspice import ROOT

BENCH = ROOT / "bench"
FIXTURES = BENCH / "fixtures"
INPUT_CELL = re.compile(r"^x\S+\s+\S+\s+(\S+)\s+vddd\s+0\s+sg13g2_buf_1\s*$", re.IGNORECASE | re.MULTILINE)


def expanded(text, folder):
    """Deck text with every bench fixture it includes put in place; other includes are left out."""
    lines = []
    for line in text.splitlines():
        found = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if not found:
            lines.append(line)
            continue
        path = Path(found.group(1))
        path = path if path.is_absolute() else folder / path
        if path.resolve().is_relative_to(FIXTURES.resolve()):
            lines.append(expanded(path.read_text(), path.parent))
    return "\n".join(lines)


def discriminator_outputs(text):
    """Output nodes of every discriminator in a deck, inside a channel or placed alone."""
    outputs = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        nodes = line.split()
        if not nodes or not nodes[0].lower().startswith("x"):
            continue
        if nodes[-1] == "disc":
            outputs.append(nodes[6])
        elif nodes[-1] == "channel":
            outputs += nodes[22:24]
    return outputs


def loaded(text):
    inputs = INPUT_CELL.findall(text)
    return {output: inputs.count(output) for output in discriminator_outputs(text)}


def bench_decks():
    decks = []
    for path in sorted(BENCH.glob("*.sp")):
        text = expanded(path.read_text(), BENCH)
        if not discriminator_outputs(text):
            continue
        decks.append(pytest.param(text, id=path.stem))
    return decks


def generated_decks():
    return [
        pytest.param(trim.deck("header", "netlist", [(16, 16, 5e-9, None)], 1.2), id="trim"),
        pytest.param(model.channel_deck("header", "netlist"), id="model_channel"),
        pytest.param(model.dac_deck("header", "netlist", 1.2), id="model_dac"),
    ]


@pytest.mark.parametrize("text", bench_decks() + generated_decks())
def test_every_discriminator_output_carries_one_logic_input_cell(text):
    counts = loaded(expanded(text, BENCH))
    assert counts
    assert all(count == 1 for count in counts.values()), counts


def test_a_missing_or_doubled_input_cell_is_seen():
    deck = ("xdl in vth ibias pdd trim disc_l vdda 0 vddd 0 disc\n"
            "xdh in vth ibias pdd trim disc_h vdda 0 vddd 0 disc\n"
            "xload_l disc_l_logic disc_l vddd 0 sg13g2_buf_1\n"
            "xagain_l disc_l_again disc_l vddd 0 sg13g2_buf_1\n")
    assert loaded(deck) == {"disc_l": 2, "disc_h": 0}


def test_the_outputs_of_a_channel_are_read_across_continuation_lines():
    deck = ("xchan in vref vfbk vthl vthh vbn vkrum vtrim vtest pd test_en\n"
            "+ tl0 tl1 tl2 tl3 tl4 th0 th1 th2 th3 th4 low high vdda 0 vddd 0 channel\n")
    assert discriminator_outputs(deck) == ["low", "high"]
