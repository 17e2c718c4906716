"""Monte Carlo through ngspice: sample k's runs do not depend on the worker count or the
order of the samples, and one σ_MC against a second route (only the nfet threshold drawn,
against |s σ| of that parameter by central differences). inv_1 at tt, cell_fall (rising A)
at base-grid entry (1,1): 35 ps, 2.18 fF, where the nfet drives the edge."""
import math

import numpy as np
import pytest

from sifta import montecarlo as M
from sifta.runner import Runner
from sifta.config import load_config
from sifta.kit import Kit
from sifta.params import listed_cell_files, read_params
from sifta.sensitivity import central

from conftest import ROOT

CELL = "sky130_fd_sc_hd__inv_1"
NFET = "sw_vth0_sky130_fd_pr__nfet_01v8_mc"
SEED = 20261221


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    cfg = load_config(ROOT / "configs" / "sky130_tt.toml")
    kit = Kit(cfg.kit)
    params = read_params(kit, cfg.model_section, listed_cell_files())
    target = M.Target(0, CELL, "A->Y", "", "cell_fall", "rise", 1, 1, 3.49964e-11, 2.18181e-15,
                      "1", 0.0, {})
    return cfg, kit, params, target, tmp_path_factory.mktemp("mc")


def _runner(setup, jobs, name):
    cfg, kit, params, _, work = setup
    return Runner(cfg, jobs, kit, work / name, run_root=work / name, params=params)


def test_sample_k_is_the_same_whatever_workers_or_order(setup):
    params, target = setup[2], setup[3]
    lams = M.states(params, M.draws(6, len(params), SEED))
    one, _ = M.run_samples(_runner(setup, 1, "one"), [target], lams, "one worker")
    three, _ = M.run_samples(_runner(setup, 3, "three"), [target], lams[::-1], "three workers")
    assert np.array_equal(one[0], three[0][::-1])
    assert np.std(one[0]) > 0                     # the samples differ from each other


def test_nfet_threshold_alone_against_s_sigma(setup):
    params, target = setup[2], setup[3]
    j = [p.name for p in params].index(NFET)
    sigma = params[j].sigma
    z = M.draws(200, len(params), SEED)
    only = np.zeros_like(z)
    only[:, j] = z[:, j]
    runner = _runner(setup, 2, "nfet")
    values, failed = M.run_samples(runner, [target], M.states(params, only), "nfet only")
    assert not failed
    sigma_mc = M.sample_sigma(values[0])

    # second route: s σ by central differences at ±1σ and ±0.5σ, which must agree
    steps = {}
    for h in (1.0, 0.5):
        moved = np.zeros((2, len(params)))
        moved[:, j] = (h, -h)
        v, failed = M.run_samples(runner, [target], M.states(params, moved), f"±{h}σ")
        assert not failed
        steps[h] = central(v[0][0], v[0][1], h)      # per σ
    assert steps[0.5] == pytest.approx(steps[1.0], rel=0.02)
    s_sigma = abs(steps[0.5])
    assert s_sigma > 0.2e-12

    # the draws' own spread carries the sampling error: against it the runs agree to the
    # curvature, against |s σ| to within three standard errors of 200 samples (15%)
    drawn = s_sigma * np.std(z[:, j], ddof=1)
    assert sigma_mc == pytest.approx(drawn, rel=0.03)
    assert abs(sigma_mc / s_sigma - 1) < 3 / math.sqrt(2 * 199)
