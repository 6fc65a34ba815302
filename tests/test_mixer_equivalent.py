"""Known-answer tests of the mixer's LTI equivalent, run on plain ngspice."""

import cmath
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTION = ROOT / "benches" / "extract_equivalent.sp"
EQUIVALENT = ROOT / "benches" / "mixer_equivalent.spice"

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.IGNORECASE)
TROUBLE = re.compile(r"error|failed|not available|\bnan\b|\binf\b|could not", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DeckError(Exception):
    pass


def run_deck(deck, timeout=120):
    """Run one deck in batch mode and return its printed figures."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise DeckError(f"no deck {deck}")
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=deck.parent,
        capture_output=True,
        text=True,
        timeout=timeout,
    )
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise DeckError(f"{deck.name} exited with {result.returncode}")
    trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise DeckError(f"{deck.name}: " + "; ".join(line.strip() for line in trouble[:5]))
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise DeckError(f"{deck.name} printed no figures")
    return figures


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_defaults(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            pairs = [word.split("=") for word in words if "=" in word]
            return {key: spice_number(value) for key, value in pairs}
    raise DeckError(f"no subcircuit {name} in {path.name}")


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DeckError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


@pytest.fixture(scope="module")
def extraction():
    return run_deck(EXTRACTION)


def test_extraction_near_the_ideal_limit(extraction):
    # With Csh large against the on-time, one pair sees 2 sqrt(2)/pi of the
    # EMF behind 100 ohm plus two switches a node.
    rsw, heq, heq_deg, req_node = need(extraction, "rsw", "heq", "heq_deg", "req_node")
    assert heq == pytest.approx(2 * math.sqrt(2) / math.pi, rel=0.02)
    assert abs(heq_deg) < 3
    assert req_node == pytest.approx(100 + 2 * rsw, rel=0.04)


def test_equivalent_carries_the_extracted_values(extraction):
    gn, req, ceq = need(extraction, "gn_siemens", "req_node", "ceq_node")
    defaults = subckt_defaults(EQUIVALENT, "mixer_equivalent")
    assert defaults["gn"] == pytest.approx(gn, rel=0.01)
    assert defaults["req"] == pytest.approx(req, rel=0.01)
    assert defaults["ceq"] == pytest.approx(ceq, rel=0.02)


def test_linear_gain_and_input_impedance(extraction):
    # Tolerances: 0.1 dB and 3 degrees on the gain, 2 % on the port impedance.
    linear = run_deck(CASES / "kat_linear.sp")
    assert linear["rsw"] == extraction["rsw"]
    assert linear["g1"] == extraction["g1"]
    g1 = linear["g1"]
    heq, heq_deg, zeq_re, zeq_im = need(extraction, "heq", "heq_deg", "zeq_re", "zeq_im")
    zin_re, zin_im = need(extraction, "zin_re", "zin_im")
    switched_db, switched_deg = need(linear, "gain_switched_db", "gain_switched_deg")
    equivalent_db, equivalent_deg = need(linear, "gain_equivalent_db", "gain_equivalent_deg")

    zload = 1 / g1
    predicted = cmath.rect(heq, math.radians(heq_deg)) * zload / (zload + complex(zeq_re, zeq_im))
    predicted_db = 20 * math.log10(abs(predicted))
    predicted_deg = math.degrees(cmath.phase(predicted))
    assert predicted_db == pytest.approx(switched_db, abs=0.1)
    assert predicted_deg == pytest.approx(switched_deg, abs=3)
    assert equivalent_db == pytest.approx(switched_db, abs=0.1)
    assert equivalent_deg == pytest.approx(switched_deg, abs=3)

    measured = complex(linear["zin_re"], linear["zin_im"])
    assert abs(complex(zin_re, zin_im) - measured) < 0.02 * abs(measured)


def test_cubic_iip3_matches_closed_form(extraction):
    # Eq. 12 of the paper with g2 = 0, at the source of the equivalent, then
    # referred to the RF EMF and to the power available from 100 ohm.
    cubic = run_deck(CASES / "kat_cubic.sp", timeout=180)
    assert cubic["rsw"] == extraction["rsw"]
    g1_node, g3_node = need(cubic, "g1_node", "g3_node")
    heq, zeq_re, zeq_im = need(extraction, "heq", "zeq_re", "zeq_im")
    loop_gain = g1_node * complex(zeq_re, zeq_im) / 2
    amplitude = math.sqrt(4 / 3 * abs(g1_node / g3_node) * abs(1 + loop_gain) ** 3)
    emf = 2 * amplitude / heq
    closed_form_dbm = 10 * math.log10(emf**2 / (8 * 100) / 1e-3)

    switched, equivalent = need(cubic, "iip3_switched_dbm", "iip3_equivalent_dbm")
    assert switched == pytest.approx(closed_form_dbm, abs=1.0)
    assert equivalent == pytest.approx(closed_form_dbm, abs=1.0)


def test_failed_measure_fails():
    with pytest.raises(DeckError):
        run_deck(CASES / "kat_garbled.sp")


def test_missing_input_fails():
    with pytest.raises(DeckError):
        run_deck(CASES / "kat_missing.sp")
    with pytest.raises(DeckError):
        run_deck(CASES / "kat_no_such_deck.sp")
