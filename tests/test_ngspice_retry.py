"""The solver retries change only the path to the solution, never the circuit or the grid."""
from idring.charact import ngspice


def _deck(tran=True):
    body = ["* t", ngspice.OPTIONS, "R1 a 0 1k", "V1 a 0 1", ".control"]
    body += [ngspice.tran(2, 100) if tran else "ac lin 1 1e9 1e9", ".endc", ".end"]
    return "\n".join(body) + "\n"


def test_retries_of_a_transient_deck():
    d = _deck()
    a = ngspice.attempts(d)
    assert a[0] == d
    assert a[1] == d.replace(ngspice.OPTIONS, ngspice.OPTIONS + "\n.option noopiter")
    assert [ln for ln in a[2].splitlines() if ln.startswith("tran")] == ["tran 2p 100.740p 0 1.6p"]
    assert [ln for ln in a[3].splitlines() if ln.startswith("tran")] == ["tran 2p 100.740p 0 1.4p"]
    for x in a:          # nothing but the option line and the maximum step differs
        kept = [ln for ln in x.splitlines() if not ln.startswith(("tran", ".option noopiter"))]
        assert kept == [ln for ln in d.splitlines() if not ln.startswith("tran")]


def test_an_ac_deck_is_retried_once_with_noopiter():
    d = _deck(tran=False)
    assert ngspice.attempts(d) == [d, ngspice.with_noopiter(d)]


def test_a_klu_deck_falls_back_to_the_default_solver_and_its_retries():
    d = _deck()
    k = ngspice.klu_deck(d)
    assert k.replace("\n" + ngspice.KLU, "", 1) == d
    assert ngspice.attempts(k) == [k] + ngspice.attempts(d)


def test_a_transient_that_died_after_its_operating_point_is_told_from_an_operating_point_failure():
    died = ("Initial Transient Solution\n...\ndoAnalyses: TRAN:  Timestep too small; time = 8.11137e-09, "
            "timestep = 2.25e-25: trouble with xdut.x$5")
    op = ("Error: Transient op failed, timestep too small\n"
          "doAnalyses: TRAN:  Timestep too small; time = 0, timestep = 1e-20: trouble")
    assert ngspice.died_in_transient(died)
    assert not ngspice.died_in_transient(op)
    assert not ngspice.died_in_transient("doAnalyses: OP:  Timestep too small; trouble with q1")


def test_the_converter_is_tried_with_the_larger_shunt_then_as_written():
    d = _deck()
    a = ngspice.converter_attempts(d)
    assert a[1] == d
    assert a[0] == d.replace(ngspice.OPTIONS, ngspice.OPTIONS + "\n" + ngspice.CONVERTER_OPTIONS)
    assert ngspice.converter_attempts(d, klu=True) == [ngspice.klu_deck(d), ngspice.klu_deck(a[0])] + a
