#-------------------------------------------------------------------------------
# test_montecarlo.py  the model's f0 Monte Carlo and its inputs
#-------------------------------------------------------------------------------
import math
from dataclasses import replace

import numpy as np
import pytest

from coaxtune import model as m
from coaxtune import montecarlo as mc
from coaxtune.model import ModelError


def near_design(n):
    return m.ideal_state(n, 26.3e-6, 60e3, 3.0e-12, 2.93e-12, f_ref=1.1e6 * math.sqrt(n))


def test_gm_spread_known_answer():
    rng = np.random.default_rng(1)
    samples = []
    for _ in range(4000):
        c, u = rng.normal(0, 0.01), rng.normal(0, 0.03, 4)
        g = 26.3 * (1 + c + u)
        samples.append({"gm_n1": g[0], "gm_n4": g.sum()})
    common, unit = mc.gm_spread(samples)
    assert unit == pytest.approx(0.03, rel=0.1)
    assert common == pytest.approx(0.01, rel=0.35)


def test_gm_spread_refuses_samples_without_mismatch():
    with pytest.raises(ModelError):
        mc.gm_spread([{"gm_n1": 26.3, "gm_n4": 105.2}] * 5)
    with pytest.raises(ModelError):
        mc.gm_spread([{"gm_n1": 26.3, "gm_n4": 105.2}])


def write_samples(folder, texts):
    for k, text in enumerate(texts, 1):
        run = folder / f"tt_sample_{k}"
        run.mkdir()
        (run / "run.log").write_text(text)
    (folder / "extract.log").write_text("no figures here\n")


def test_mismatch_samples_read_each_sample_once(tmp_path):
    write_samples(tmp_path, ["gm_n1 = 30.2\ngm_n4 = 121.0\n", "gm_n1 = 32.4\ngm_n4 = 128.8\n"])
    samples = mc.mismatch_samples(tmp_path)
    assert [s["gm_n1"] for s in samples] == [30.2, 32.4]
    assert [s["gm_n4"] for s in samples] == [121.0, 128.8]


@pytest.mark.parametrize("bad", ["gm_n1 = 30.2\n", "gm_n1 = 30.2\ngm_n4 = nan\n",
                                 "gm_n1 = 30.2\ngm_n1Note: Starting dynamic gmin stepping\n_n4 = 121.0\n"])
def test_mismatch_samples_refuse_a_garbled_sample(tmp_path, bad):
    write_samples(tmp_path, ["gm_n1 = 30.2\ngm_n4 = 121.0\n", bad])
    with pytest.raises(ModelError):
        mc.mismatch_samples(tmp_path)


def test_mismatch_samples_refuse_an_empty_folder(tmp_path):
    (tmp_path / "extract.log").write_text("gm_n1 = 30.2\ngm_n4 = 121.0\n")
    with pytest.raises(ModelError):
        mc.mismatch_samples(tmp_path)


def test_monte_carlo_nominal_and_spread():
    model = {n: near_design(n) for n in m.STATES}
    f1, ratio = mc.monte_carlo(model, 0.0, 0.0, count=200)
    # passives alone: R1 and both C (together) at 3.33 % give f0 about 4.1 %
    assert np.median(f1) == pytest.approx(1.1239e6, rel=0.01)
    assert np.std(f1) / np.mean(f1) == pytest.approx(math.sqrt(1 / 4 + 1) * mc.PASSIVE_SIGMA, rel=0.2)
    assert ratio == pytest.approx(2.0, rel=2e-3)
    _, spread = mc.monte_carlo(model, 0.0, 0.04, count=400)
    assert 0.01 < np.std(spread) / 2.0 < 0.03
