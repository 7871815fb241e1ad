import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")
EMF = re.compile(r"^(bsig .*\(1\.323e-6 \+ )(\S+)( \* v\(tx_en\) / \{vdd\}\))$")


def deck(name):
    with open(os.path.join(ROOT, "tb", name)) as handle:
        return handle.read().splitlines()


def cards(lines):
    """The deck without its title and comments, the burst EMF replaced by a mark, and the altermod lines apart."""
    kept, altered = [], []
    for line in lines[1:]:
        if line.startswith("*"):
            continue
        if line.startswith("altermod "):
            altered.append(line)
            continue
        kept.append(EMF.sub(r"\1EMF\3", line))
    return kept, altered


def emf(lines):
    found = [float(match[2]) for match in map(EMF.match, lines) if match]
    assert len(found) == 1, "the deck must have exactly one burst source"
    return found[0]


def test_clamp_assay_is_the_assay_with_its_own_burst_and_quasi_static_inputs():
    base, base_altered = cards(deck("assay.spice"))
    clamp, clamp_altered = cards(deck("assay_clamp.spice"))
    assert clamp == base
    assert base_altered == clamp_altered
    assert sorted(clamp_altered) == sorted(f"altermod xdut.xlna.{name}:sg13g2_lv_{kind}mos_psp_rf swnqs=0"
                                           for name, kind in [("xmnp", "n"), ("xmnn", "n"), ("xmpp", "p"), ("xmpn", "p")])


def test_clamp_burst_is_larger_than_the_specified_burst():
    assert emf(deck("assay_clamp.spice")) > 5 * emf(deck("assay.spice"))


def test_input_devices_named_in_the_assay_decks_carry_the_rf_model():
    with open(os.path.join(ROOT, "ip", "blorx_lna.spice")) as handle:
        radio = {line.split()[0].lower() for line in handle if "rfmode=1" in line and not line.startswith("*")}
    for name in ("assay.spice", "assay_clamp.spice"):
        _, altered = cards(deck(name))
        assert {re.match(r"altermod xdut\.xlna\.(\w+):", line)[1] for line in altered} == radio
