import importlib.util
from pathlib import Path

import pytest

from sarcoilrelay import relay
from sarcoilrelay.model import wrap

PS = 1e-12
UI = 125 * PS


def test_wrap():
    assert wrap(130 * PS, UI) == pytest.approx(5 * PS)
    assert wrap(-70 * PS, UI) == pytest.approx(55 * PS)
    assert wrap(62 * PS, UI) == pytest.approx(62 * PS)


# the model bench's temperature run

def model_bench():
    spec = importlib.util.spec_from_file_location("bench_model", Path("benches/model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_hot_errors_train_cold_and_run_hot(monkeypatch):
    bench = model_bench()
    steps = []
    quiet = {die: [32] * relay.BITS for die in range(1, relay.DIES + 1)}
    fine = {die: [33] * relay.BITS for die in range(1, relay.DIES + 1)}

    def trims(model):
        steps.append(("trim_strobe", model.celsius))
        model.set_strobe_trim(1, 3)

    def deskew(model, direction):
        steps.append(("deskew", model.celsius))
        return quiet

    def fine_pass(model, codes, direction):
        steps.append(("fine_pass", model.celsius))
        assert codes is quiet
        return fine

    def code_errors(model, codes, direction):
        steps.append(("code_errors", model.celsius))
        assert codes is fine and model.strobe_trim(1) == 3 and direction == "read"
        return {(1, 0): 5 if model.celsius > 50 else 1, (2, 0): 0}

    for name, step in (("trim_strobe", trims), ("deskew", deskew), ("fine_pass", fine_pass),
                       ("code_errors", code_errors)):
        monkeypatch.setattr(relay, name, step)
    parameters = relay.Parameters.load("tests/cases/relay_typical.json")
    assert bench.hot_errors(parameters, "read") == [1, 5]
    assert steps == [("trim_strobe", bench.COLD), ("deskew", bench.COLD), ("fine_pass", bench.COLD),
                     ("code_errors", bench.COLD), ("code_errors", bench.HOT)]
