import pytest

from moret import ngspice

LOG = """Total elapsed time (seconds) = 231.9
Total analysis time (seconds) = 220.762
Transient iterations = 120479
Transient timepoints = 25616
Accepted timepoints = 19382
Rejected timepoints = 6234
"""


def test_effort_reads_the_rusage_lines():
    assert ngspice.effort(LOG) == {"cpu_s": 220.762, "timepoints": 25616, "rejected": 6234, "iterations": 120479}


def test_effort_fails_without_a_line():
    with pytest.raises(ngspice.SimulationError):
        ngspice.effort(LOG.replace("Rejected timepoints = 6234\n", ""))
    with pytest.raises(ngspice.SimulationError):
        ngspice.effort(LOG.replace("220.762", "n/a"))


def test_values_keep_the_last_of_each_name():
    assert ngspice.values("a = 1\nb = 2.5e-3\na = 3\nnot a value\n") == {"a": 3.0, "b": 2.5e-3}


DECK = """measures of a divider
vin in 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 in out 1k
r2 out 0 1k
.tran 0.1n 20n
.meas tran peak max v(out)
{extra}
.end
"""


def test_a_run_reads_its_measures(tmp_path):
    log = ngspice.run(DECK.format(extra=""), tmp_path, "divider")
    assert ngspice.values(log)["peak"] == pytest.approx(0.5, rel=1e-3)


def test_a_failed_measure_fails_the_run(tmp_path):
    # the divider's output never reaches 0.8 V
    with pytest.raises(ngspice.SimulationError, match="ngspice failed on divider"):
        ngspice.run(DECK.format(extra=".meas tran rise when v(out)=0.8"), tmp_path, "divider")
