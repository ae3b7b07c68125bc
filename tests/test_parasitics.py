import pytest

from conftest import CASES

NETLIST = (CASES / "parasitics_pairs.spice").read_text()

# outp 100 + 8 + 2, outn 8 + 120 + 2.5, g3p 30 + 2, g3n 27 + 2.5 (fF); the MIM and the self-loop are not wiring
KNOWN = {"c_outp_ff": 110.0, "c_outn_ff": 130.5, "c_g3p_ff": 32.0, "c_g3n_ff": 29.5}


def swapped(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


def write(folder, text):
    path = folder / "lna_cancel.spice"
    path.write_text(text)
    return str(path)


def test_known_pair_capacitances(tmp_path, run):
    code, figures, error = run("parasitics", tmp_path, "--netlist", write(tmp_path, NETLIST))
    assert code == 0, error
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, rel=1e-4)
    assert figures["out_pair_diff_pct"] == pytest.approx(100 * 20.5 / 120.25, rel=1e-4)
    assert figures["g3_pair_diff_pct"] == pytest.approx(100 * 2.5 / 30.75, rel=1e-4)


@pytest.mark.parametrize("first, second", [("outp", "outn"), ("g3p", "g3n")])
def test_pairs_in_either_order(tmp_path, run, first, second):
    code, figures, error = run("parasitics", tmp_path, "--netlist", write(tmp_path, swapped(NETLIST, first, second)))
    assert code == 0, error
    assert figures[f"c_{first}_ff"] == pytest.approx(KNOWN[f"c_{second}_ff"], rel=1e-4)
    assert figures[f"c_{second}_ff"] == pytest.approx(KNOWN[f"c_{first}_ff"], rel=1e-4)
    assert figures["out_pair_diff_pct"] == pytest.approx(100 * 20.5 / 120.25, rel=1e-4)
    assert figures["g3_pair_diff_pct"] == pytest.approx(100 * 2.5 / 30.75, rel=1e-4)


def test_netlist_from_the_environment(tmp_path, run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", write(tmp_path, NETLIST))
    code, figures, error = run("parasitics", tmp_path)
    assert code == 0, error
    assert figures["c_outn_ff"] == pytest.approx(130.5, rel=1e-4)


@pytest.mark.parametrize("text", [
    NETLIST.replace("1.2e-13", "1.2q-13"),
    NETLIST.replace("Cw2 outn vss 1.2e-13", "Cw2 outn vss"),
    NETLIST.replace("27f", "-27f"),
    NETLIST.replace(" outp ", " out_p "),
    "\n".join(NETLIST.splitlines()[:3]),
    "",
])
def test_garbled_netlist_fails(tmp_path, run, text):
    code, _, error = run("parasitics", tmp_path, "--netlist", write(tmp_path, text))
    assert code != 0
    assert "error:" in error


def test_missing_netlist_fails(tmp_path, run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    code, _, error = run("parasitics", tmp_path, "--netlist", str(tmp_path / "none.spice"))
    assert code != 0
    assert "no such file" in error
    code, _, error = run("parasitics", tmp_path)
    assert code != 0
    assert "no netlist" in error
