"""Provisional typical-corner relay parameters from the figures of the lane bench in CI."""
import sys

import numpy as np

from sarcoilrelay.relay import CODES, Parameters

STEP = 1e-12
COMMAND = "PYTHONPATH=. build/venv/bin/python tests/cases/relay_provisional.py tests/cases/relay_typical.json"


def pulse(amplitude=0.080, first=66e-12, second=118e-12, width=22e-12, ratio=0.55):
    """A first lobe, the return lobe and a decaying ring, shaped to give the lane's eye."""
    time = np.arange(0, 800e-12, STEP)
    lobes = (np.exp(-((time - first) / width) ** 2)
             - ratio * np.exp(-((time - second) / width) ** 2))
    ring = 0.08 * np.sin(2 * np.pi * 9e9 * (time - 150e-12)) * np.exp(-(time - 150e-12) / 120e-12)
    return amplitude * (lobes + np.where(time > 150e-12, ring, 0.0))


def main(path):
    codes = np.arange(CODES)
    even_rise = 480.3e-12 + (codes - 32) * 3.14e-12
    response = pulse()
    parameters = Parameters(
        corner="tt_0p70v_25c", ui=125e-12, temperature=25.0,
        generated_by=f"{COMMAND}: provisional, shaped on the figures that benches/lane.py printed "
                     "in CI at typical (eye 0.424 UI at 10 mV, strobe and line delays); not from "
                     "the model's block benches",
        response_step=STEP, first_hop=list(response), relay_hop=list(response),
        aggressor=list(0.368 * response),
        neighbours=[0.0146, 0.0182, 0.0072, 0.0048],
        launch_rise=70e-12, launch_fall=70e-12,
        decision=6.9e-12, sensitivity=0.010, offset=0.0, trim_lsb=0.0040, noise=0.001,
        line_codes=[int(code) for code in codes], even_rise=list(even_rise),
        even_fall=list(even_rise - 0.2e-12), odd_rise=list(even_rise - 1.2e-12),
        line_rise=list(even_rise - 30e-12), line_fall=list(even_rise - 30e-12),
        fire=29.3e-12, relay=106.8e-12, toggle_rise=35.4e-12, toggle_fall=34.9e-12,
        duty_gain=0.67, duty_added=1.62e-12,
        sources={"all": "provisional"})
    parameters.save(path)


if __name__ == "__main__":
    main(sys.argv[1])
