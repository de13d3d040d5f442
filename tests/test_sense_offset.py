import pytest

from garvis import senseoffset

SETTINGS = senseoffset.SETTINGS
STOP_PS = SETTINGS["clock_ps"] + SETTINGS["decide_ps"]


def search(offset_mv, settings=SETTINGS):
    """Records as the deck writes them for a latch whose decision turns at offset_mv."""
    high, low = settings["top_mv"], settings["bottom_mv"]
    records = []
    for step in range(-2, settings["steps"]):
        trial = high if step == -2 else low if step == -1 else (high + low) / 2
        decision = int(trial > offset_mv)
        outp, outn = (1.8, 2e-6) if decision else (2e-6, 1.8)
        records.append((trial, decision, outp, outn, float(STOP_PS)))
        if step >= 0:
            high, low = (trial, low) if decision else (high, trial)
    return records


def write(path, records):
    path.write_text("".join(f"{mv:g} {decision} {outp:g} {outn:g} {end:g}\n" for mv, decision, outp, outn, end
                            in records))
    return path


# offset from the records

@pytest.mark.parametrize("offset_mv", [-93.0, -0.1, 0.0, 12.34, 149.9])
def test_the_offset_is_picked_within_the_resolution(offset_mv):
    found = senseoffset.offset_from_records(search(offset_mv))

    assert abs(found - offset_mv) <= senseoffset.resolution_mv() / 2


@pytest.mark.parametrize("offset_mv", [150.2, -150.2])
def test_an_offset_just_past_the_bracket_fails(offset_mv):
    with pytest.raises(senseoffset.SenseOffsetError, match="not bracketed"):
        senseoffset.offset_from_records(search(offset_mv))


def test_a_latch_that_decides_backwards_fails():
    records = [(mv, 1 - decision, outn, outp, end) for mv, decision, outp, outn, end in search(10.0)]
    with pytest.raises(senseoffset.SenseOffsetError, match="falls with the differential"):
        senseoffset.offset_from_records(records)


def test_an_unresolved_bracket_end_fails():
    records = search(10.0)
    records[1] = (records[1][0], 0, 0.7, 1.1, float(STOP_PS))
    with pytest.raises(senseoffset.SenseOffsetError, match="not resolved at -150 mV"):
        senseoffset.offset_from_records(records)


def test_a_transient_stopped_early_fails():
    records = search(10.0)
    records[5] = records[5][:4] + (0.0007,)
    with pytest.raises(senseoffset.SenseOffsetError, match="stopped at 0.0007 ps"):
        senseoffset.offset_from_records(records)


def test_a_short_search_fails():
    with pytest.raises(senseoffset.SenseOffsetError, match="11 search records, expected 12"):
        senseoffset.offset_from_records(search(10.0)[:-1])


# record files

def test_a_written_search_reads_back(tmp_path):
    path = write(tmp_path / "sense_search.txt", search(-40.87))

    assert abs(senseoffset.offset_from_records(senseoffset.read_search(path)) + 40.87) <= 0.15


def test_a_missing_record_file_fails(tmp_path):
    with pytest.raises(senseoffset.SenseOffsetError, match="file not found"):
        senseoffset.read_search(tmp_path / "sense_search.txt")


@pytest.mark.parametrize("line", ["150 1 1.8 2.6e-06", "150 yes 1.8 2.6e-06 1200", "150 2 1.8 2.6e-06 1200",
                                  "$&try_mv $&decision 1.8 2.6e-06 1200"])
def test_a_garbled_record_file_fails(tmp_path, line):
    path = tmp_path / "sense_search.txt"
    path.write_text(f"{line}\n-150 0 2e-06 1.8 1200\n")
    with pytest.raises(senseoffset.SenseOffsetError):
        senseoffset.read_search(path)


def test_a_device_record_with_a_missing_column_fails(tmp_path):
    (tmp_path / "threshold.txt").write_text("574.514 191.874\n")
    with pytest.raises(senseoffset.SenseOffsetError, match="expected 3 columns"):
        senseoffset.read_device(tmp_path / "threshold.txt", 3)


# statistics

@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_offset_is_the_largest_magnitude_in_either_order(order):
    seeds = [1, 2, 3, 4][::order]
    values = [3.0, -7.5, 5.0, 7.25][::order]
    found = senseoffset.summary(values, seeds)

    assert found["worst"] == -7.5 and found["worst_seed"] == 2
    assert found["mean"] == pytest.approx(1.9375)
    assert found["sigma"] == pytest.approx(6.5268, abs=1e-4)
    assert found["six_sigma"] == pytest.approx(6 * found["sigma"])


def test_a_summary_of_one_value_fails():
    with pytest.raises(senseoffset.SenseOffsetError, match="at least two"):
        senseoffset.summary([4.0], [1])


def test_too_few_corner_seeds_fail_the_run(tmp_path, capsys):
    code = senseoffset.main(["--corner-seeds", "20", "--out", str(tmp_path / "out"),
                             "--report", str(tmp_path / "report.md")])

    assert code == 1 and "at least 50 seeds" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


# one seed through ngspice

def test_a_coarse_search_at_tt_27_moves_with_the_seed(tmp_path, kit):
    settings = dict(SETTINGS, steps=4)
    resolution = senseoffset.resolution_mv(settings)
    point = senseoffset.Point("1/0.5", "tt", 27)

    nominal = senseoffset.run_offset(point, None, tmp_path / "nominal", settings)
    first = senseoffset.run_offset(point, 1, tmp_path / "seed_1", settings)
    second = senseoffset.run_offset(point, 2, tmp_path / "seed_2", settings)

    assert abs(nominal) <= resolution / 2
    assert abs(first - second) > resolution
