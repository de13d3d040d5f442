import csv
import math
from dataclasses import astuple, replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from garvis import drvmodel

SMALL_CASE = Path(__file__).parent / "cases" / "drv_mc_small.csv"
HEADER = ",".join(drvmodel.COLUMNS)

MU0_MV = 25.0
SIGMA0_MV = 12.0
K = 0.35
V0_MV = 250.0
HIGH_MV = 350.0
NOISE_MV = 0.5


def synthetic(count=200, corner="tt_27", seed=2):
    """Samples of the linear model with 0.5 mV of noise on each DRV and each SNM at the upper supply.
    The SNM draws are standardised, so their mean and sample deviation are MU0_MV and SIGMA0_MV exactly
    and only k carries sampling error."""
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal(count)
    snm_mv = MU0_MV + SIGMA0_MV * (draws - draws.mean()) / draws.std(ddof=1)
    drv_mv = V0_MV - snm_mv / K + rng.normal(0, NOISE_MV, count)
    other_mv = drv_mv - rng.uniform(1, 30, count)
    snm_high_mv = snm_mv + K * (HIGH_MV - V0_MV) + rng.normal(0, NOISE_MV, count)

    samples = []
    for i in range(count):
        states = (drv_mv[i], other_mv[i]) if i % 2 else (other_mv[i], drv_mv[i])
        samples.append(drvmodel.Sample(corner, i + 1, *map(float, states), float(drv_mv[i]), V0_MV,
                                       float(snm_mv[i]), HIGH_MV, float(snm_high_mv[i])))
    return samples


def write_samples(path, samples):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(drvmodel.COLUMNS)
        writer.writerows(astuple(sample) for sample in samples)
    return path


def row(seed, drv_mv=200.0, other_mv=180.0, low_mv=250.0, snm_mv=20.0, corner="tt_27"):
    return f"{corner},{seed},{drv_mv},{other_mv},{drv_mv},{low_mv},{snm_mv},300,{snm_mv + 17.5}"


def write_rows(tmp_path, lines, header=HEADER):
    path = tmp_path / "samples.csv"
    path.write_text("".join(f"{line}\n" for line in [header, *lines]))
    return path


# N-cell term

def largest_of(n, sets, rng, chunk=1000):
    """The largest of n standard normal draws, for each of the sets, drawn in chunks to bound memory."""
    return np.concatenate([rng.standard_normal((min(chunk, sets - start), n)).max(axis=1)
                           for start in range(0, sets, chunk)])


def quantile_deviation(n, probability, sets):
    """Standard deviation of the empirical p-quantile of the largest of n draws over the sets:
    sqrt(p (1 - p) / sets) over the density of that largest draw at its quantile, n phi(z) Phi(z)**(n - 1)."""
    z = drvmodel.n_cell_z(n, probability)
    density = n * norm.pdf(z) * norm.cdf(z) ** (n - 1)
    return math.sqrt(probability * (1 - probability) / sets) / density


@pytest.mark.parametrize("n, sets", [(50, 20000), (2000, 5000)])
def test_n_cell_term_matches_the_largest_of_n_normal_draws(n, sets):
    # the tolerance is four standard deviations of the empirical quantile, 0.016 to 0.044 here, while
    # dropping the 1/N power or the sqrt(2) moves the term by 0.6 or more
    largest = largest_of(n, sets, np.random.default_rng(1))

    for probability in (0.5, 0.9):
        found = float(np.quantile(largest, probability))
        tolerance = 4 * quantile_deviation(n, probability, sets)

        assert drvmodel.n_cell_z(n, probability) == pytest.approx(found, abs=tolerance)


def test_n_cell_term_of_one_cell_is_the_normal_quantile():
    assert drvmodel.n_cell_z(1, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert drvmodel.n_cell_z(1, 0.9) == pytest.approx(norm.ppf(0.9), rel=1e-12)


def test_n_cell_term_keeps_its_digits_for_a_large_array():
    # 1 - 0.5**(1/N) is ln 2 / N to 13 digits at N = 1e12, and the plain difference is off by 7e-6
    n = 10**12

    assert drvmodel.n_cell_z(n, 0.5) == pytest.approx(norm.isf(math.log(2) / n), rel=1e-9)


@pytest.mark.parametrize("n, probability", [(0, 0.5), (2.5, 0.5), (50, 0.0), (50, 1.0), (50, math.nan)])
def test_n_cell_term_refuses_a_bad_count_or_probability(n, probability):
    with pytest.raises(drvmodel.DrvModelError):
        drvmodel.n_cell_z(n, probability)


# fit

def test_fit_recovers_the_synthetic_model():
    # mu0 and sigma0 are exact by construction. Over other seeds k scatters by 0.04% under the DRV
    # noise and the median two-point slope by 0.13% under the upper SNM noise, so 0.3% and 1% are
    # about seven standard deviations
    model = drvmodel.fit(synthetic())

    assert model.count == 200
    assert model.v0_mv == V0_MV
    assert model.mu0_mv == pytest.approx(MU0_MV, rel=1e-9)
    assert model.sigma0_mv == pytest.approx(SIGMA0_MV, rel=1e-9)
    assert model.k == pytest.approx(K, rel=3e-3)
    assert model.k_two_point == pytest.approx(K, rel=1e-2)


@pytest.mark.parametrize("n", [50, 2000, 131072])
def test_worst_drv_of_the_fit_matches_the_known_model(n):
    # with k within 0.3% the worst DRV moves by 0.3% of its 80 mV distance from V0 at most
    known = drvmodel.Model(MU0_MV, SIGMA0_MV, K, K, V0_MV, 200)
    fitted = drvmodel.fit(synthetic())

    assert drvmodel.worst_drv_mv(fitted, n, 0.5) == pytest.approx(drvmodel.worst_drv_mv(known, n, 0.5), abs=0.25)


def test_worst_drv_by_hand():
    # 250 + (12 * 3.39232 - 25) / 0.35 = 294.880 mV at N = 2000 and p = 0.5
    model = drvmodel.Model(MU0_MV, SIGMA0_MV, K, K, V0_MV, 200)

    assert drvmodel.worst_drv_mv(model, 2000, 0.5) == pytest.approx(294.880, abs=1e-3)


def test_fit_takes_the_first_seeds_in_seed_order():
    # seeds 201 to 250 sit 100 mV higher in SNM, and the rows come in reverse order
    samples = synthetic(250)
    shifted = [replace(sample, snm_low_mv=sample.snm_low_mv + 100) if sample.seed > 200 else sample
               for sample in samples]
    model = drvmodel.fit(shifted[::-1])

    assert model.count == 200
    assert model.mu0_mv == pytest.approx(np.mean([sample.snm_low_mv for sample in samples[:200]]), rel=1e-12)


@pytest.mark.parametrize("count", [9, 201])
def test_fit_refuses_a_count_outside_10_to_200(count):
    with pytest.raises(drvmodel.DrvModelError, match="between 10 and 200"):
        drvmodel.fit(synthetic(), count=count)


def test_fit_fails_on_fewer_than_10_samples():
    with pytest.raises(drvmodel.DrvModelError, match="9 samples"):
        drvmodel.fit(synthetic(9))


def test_fit_fails_on_samples_of_two_corners():
    with pytest.raises(drvmodel.DrvModelError, match="one corner"):
        drvmodel.fit(synthetic(10) + synthetic(10, corner="ss_m40"))


# the committed case holds 20 synthetic samples of tt_27 in shuffled seed order, with seed 16
# already failing at V0 (SNM -3.46 mV). They lie on an exact line with k = 0.5 from V0 = 250 mV, so DRV is
# 250 - 2 SNM and SNM at 300 mV is SNM at 250 mV plus 25. Its 20 SNM values at 250 mV have a mean
# of 22.2915 mV and a sample deviation of 12.2522 mV, and seeds 1 to 10 a mean of 25.406 mV.

def test_small_case_reads_in_seed_order():
    samples_by_corner = drvmodel.read_samples(SMALL_CASE)
    samples = samples_by_corner["tt_27"]

    assert list(samples_by_corner) == ["tt_27"]
    assert [sample.seed for sample in samples] == list(range(1, 21))
    assert samples[15].snm_low_mv == -3.46
    assert drvmodel.worst_of([sample.drv_mv for sample in samples]) == (256.92, 15)


def test_small_case_fit():
    samples = drvmodel.read_samples(SMALL_CASE)["tt_27"]
    model = drvmodel.fit(samples)
    first_ten = drvmodel.fit(samples, count=10)

    assert (model.count, model.v0_mv) == (20, 250.0)
    assert model.mu0_mv == pytest.approx(22.2915, abs=1e-9)
    assert model.sigma0_mv == pytest.approx(12.2522, abs=1e-4)
    assert model.k == pytest.approx(0.5, rel=1e-9)
    assert model.k_two_point == pytest.approx(0.5, rel=1e-9)
    assert first_ten.mu0_mv == pytest.approx(25.406, abs=1e-9)


# worst of

@pytest.mark.parametrize("values, index", [([342.5, 310.0, 298.0], 0), ([298.0, 310.0, 342.5], 2)])
def test_worst_of_in_both_orders(values, index):
    assert drvmodel.worst_of(values) == (342.5, index)


def test_worst_of_nothing_fails():
    with pytest.raises(drvmodel.DrvModelError):
        drvmodel.worst_of([])


def test_worst_of_a_nan_fails():
    with pytest.raises(drvmodel.DrvModelError, match="not finite"):
        drvmodel.worst_of([300.0, math.nan])


# samples file

def test_a_written_file_reads_back(tmp_path):
    samples = synthetic(12)
    read = drvmodel.read_samples(write_samples(tmp_path / "samples.csv", samples[::-1]))

    assert read == {"tt_27": samples}


BAD_FILES = {
    "short row": ([row(1), row(2)[:row(2).rindex(",")], row(3)], "expected 9 fields"),
    "empty field": ([row(1), row(2).replace(",20.0,", ",,"), row(3)], "snm_low_mv is empty"),
    "garbled number": ([row(1), row(2, drv_mv="2o0.5"), row(3)], "not a number"),
    "not finite": ([row(1), row(2).replace(",20.0,", ",inf,"), row(3)], "not finite"),
    "repeated seed": ([row(1), row(2), row(2, drv_mv=210.0)], "seed 2 already given on line 3"),
    "differing reference": ([row(1), row(2, low_mv=260.0), row(3)], "differ in their reference supplies"),
    "drv not the higher state": ([row(1), row(2).replace(",200.0,180.0,200.0,", ",200.0,180.0,200.5,")],
                                 "not the higher state"),
    "seed not positive": ([row(1), row(0)], "seed must be positive"),
    "unknown corner": ([row(1, corner="typical")], "cannot read the corner"),
    "no rows": ([], "no samples"),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_a_bad_file_fails(tmp_path, case):
    lines, message = BAD_FILES[case]

    with pytest.raises(drvmodel.DrvModelError, match=message):
        drvmodel.read_samples(write_rows(tmp_path, lines))


def test_a_missing_column_fails(tmp_path):
    header = HEADER.removesuffix(",snm_high_mv")
    lines = [line[:line.rindex(",")] for line in (row(1), row(2))]

    with pytest.raises(drvmodel.DrvModelError, match="missing column snm_high_mv"):
        drvmodel.read_samples(write_rows(tmp_path, lines, header))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(drvmodel.DrvModelError, match="not found"):
        drvmodel.read_samples(tmp_path / "drv_mc2000.csv")


# report and command

def test_report_compares_at_50_seeds(tmp_path):
    samples = synthetic(60)
    model = drvmodel.fit(samples)
    worst_mv, seed = drvmodel.monte_carlo_worst(samples, 50)
    model_mv = drvmodel.worst_drv_mv(model, 50, 0.5)
    lines = drvmodel.report({"tt_27": samples}, {"tt_27": model}, 0.5)

    assert f"| 50 | {model_mv:.2f} | {worst_mv:.2f} | {seed} |" in lines
    assert f"| 256 | {drvmodel.worst_drv_mv(model, 256, 0.5):.2f} | | |" in lines
    assert any(f"{100 * (model_mv - worst_mv) / worst_mv:+.1f}% at N = 50" in line for line in lines)
    assert any("N = 2000 exceed the 60 samples" in line for line in lines)
    assert any("median of the worst of N cells (p = 0.5)" in line for line in lines)


def test_main_writes_the_report(tmp_path, capsys):
    path = write_samples(tmp_path / "samples.csv", synthetic(30) + synthetic(30, corner="fs_125", seed=3))
    out = tmp_path / "drv_model.md"

    assert drvmodel.main(["--samples", str(path), "--out", str(out)]) == 0
    text = out.read_text()
    assert "## tt_27" in text and "## fs_125" in text
    assert "Fitted 2 corners from" in text
    assert capsys.readouterr().out.strip() == text.strip()


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    out = tmp_path / "drv_model.md"

    assert drvmodel.main(["--samples", str(tmp_path / "none.csv"), "--out", str(out)]) == 1
    assert "not found" in capsys.readouterr().err
    assert not out.exists()
