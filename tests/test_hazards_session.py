import re
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import hazards  # noqa: E402
from benches import benchlib  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")

# stop times of a tt run, and ones whose expansion rounds in the last printed digit
STOPS = [None, 1e6, 24.321784433358467, 45.762138277623144, 37.1, 41.23456789, 52.98765432101234]
PHOTONS = [[], [30.0], [30.0, 50.68861234, 82.55077777]]
SINK = "0 0 50.189n 0 50.289n 3m 51.891n 3m 51.991n 0"


def fixture_injection():
    lines = (ROOT / "benches" / "fixture.spice").read_text().splitlines()
    found = [line for line in lines if line.startswith("vinjection ")]
    assert len(found) == 1
    return found[0]


def vectors(text):
    return {name: [float(value) for value in body.split()]
            for name, body in re.findall(r"^(@\S+) = \((.*?)\)", text, re.MULTILINE | re.DOTALL)}


def test_photon_points_are_those_of_a_photon_source():
    for photons in PHOTONS:
        assert benchlib.photon_source(photons) == f"vph photon 0 pwl({hazards.photon_points(photons)})"


def test_injection_points_never_hold_without_a_stop():
    assert hazards.injection_points(None).split()[1::2] == ["1"] * 5


# each source as its own deck would load it, next to one set by the session's alter
@needs_ngspice
def test_altered_sources_equal_those_of_a_deck_of_their_own(tmp_path):
    lines = ["alter check", ".subckt fx injection inject_stop=1 inject=1", fixture_injection(),
             "rload injection 0 1k", ".ends"]
    commands = ["set numdgt=17"]
    for index, stop in enumerate(STOPS):
        own = f"inject_stop={stop}n" if stop is not None else "inject_stop=1000000000.0n inject=0"
        lines += [f"xown{index} own{index} fx {own}", f"xset{index} set{index} fx"]
        commands += [f"alter @v.xset{index}.vinjection[pwl] = [ {hazards.injection_points(stop)} ]",
                     f"print @v.xown{index}.vinjection[pwl]", f"print @v.xset{index}.vinjection[pwl]"]
    for index, photons in enumerate(PHOTONS):
        lines += [benchlib.photon_source(photons).replace("vph photon", f"vown{index} pown{index}"),
                  f"vset{index} pset{index} 0 0"]
        commands += [f"alter @vset{index}[pwl] = [ {hazards.photon_points(photons)} ]",
                     f"print @vown{index}[pwl]", f"print @vset{index}[pwl]"]
    lines += [f"iown sown 0 pwl({SINK})", "iset sset 0 0", "rown sown 0 1k", "rset sset 0 1k", ".end"]
    commands += [f"alter @iset[pwl] = [ {SINK} ]", "print @iown[pwl]", "print @iset[pwl]"]

    deck = tmp_path / "alter.sp"
    deck.write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(benchlib.SPICEINIT)
    session = benchlib.Session(SimpleNamespace(dir=tmp_path), "alter", deck, timeout_s=60)
    try:
        found = vectors(session.command("\n".join(commands)))
    finally:
        session.close()

    pairs = [(f"@v.xown{index}.vinjection[pwl]", f"@v.xset{index}.vinjection[pwl]") for index in range(len(STOPS))]
    pairs += [(f"@vown{index}[pwl]", f"@vset{index}[pwl]") for index in range(len(PHOTONS))]
    pairs += [("@iown[pwl]", "@iset[pwl]")]
    for own, altered in pairs:
        assert found[own] == found[altered], own
