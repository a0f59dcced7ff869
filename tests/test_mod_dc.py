import pytest

from dewkay import mod_dc
from dewkay.model_bench import BenchError

STOPPED = 'doAnalyses: TRAN:  Timestep too small; time = 3.34764e-07, timestep = 2.5e-22: trouble with node "vcm"\n'


class FakeSimulator:
    """Stands in for model_bench.Simulator: each run writes the next log and fails or returns."""

    def __init__(self, folder, logs):
        self.folder, self.logs, self.largest = folder, list(logs), []

    def run(self, name, names, template=None, params=None, minutes=None):
        self.largest.append(int(template.split("\ntran 20p 2.65u 0.38u ")[1].split("p")[0]))
        log = self.logs.pop(0)
        (self.folder / f"{name}.log").write_text(log or "")
        if log is not None:
            raise BenchError(f"{name}: ngspice exit code 1")
        return {"power_mw": 4.0}


def test_a_record_that_stops_on_a_step_runs_again_at_the_next_step(tmp_path):
    sim = FakeSimulator(tmp_path, [STOPPED, None])
    got, stops = mod_dc.run_record(sim, 0.5)
    assert sim.largest == [200, 190]
    assert got == {"power_mw": 4.0, "largest_step_ps": 190}
    assert stops == {200: pytest.approx(3.34764e-07)}
    assert (tmp_path / "mod_dc_stopped_200ps.log").read_text() == STOPPED


def test_a_record_that_runs_through_is_run_once(tmp_path):
    sim = FakeSimulator(tmp_path, [None])
    got, stops = mod_dc.run_record(sim, 0.5)
    assert sim.largest == [200] and stops == {} and got["largest_step_ps"] == 200


def test_another_failure_is_not_run_again(tmp_path):
    sim = FakeSimulator(tmp_path, ["Error: measure power_w failed\n", None])
    with pytest.raises(BenchError):
        mod_dc.run_record(sim, 0.5)
    assert sim.largest == [200]


def test_a_stop_at_the_last_step_fails(tmp_path):
    sim = FakeSimulator(tmp_path, [STOPPED, STOPPED])
    with pytest.raises(BenchError):
        mod_dc.run_record(sim, 0.5)
    assert sim.largest == [200, 190]
