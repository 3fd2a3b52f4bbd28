# ------------------------------------------------------------------------------
# test_offset_record.py    offset record of a many-sample trim run
# ------------------------------------------------------------------------------

import pytest

from garnet import offset_record


def write_sample(folder, number, untrimmed, trimmed, corner="tt"):
    sample = folder / f"{corner}_sample_{number}"
    sample.mkdir()
    (sample / "command.log").write_text(
        "trims at 25 C and 3.3 V\n"
        f"offset_mv = {trimmed:.4f}\n"
        f"untrimmed_mv = {untrimmed:.4f}\n"
        f"untrimmed_n_mv = {2 * untrimmed:.4f}\n"
        f"untrimmed_p_mv = {-untrimmed:.4f}\n"
        f"residual_mid_mv = {0.5 * trimmed:.4f}\n")
    return sample


@pytest.mark.parametrize("order", [(1.0, -1.0, 3.0), (3.0, -1.0, 1.0)])
def test_mean_sigma_and_worst_in_both_orders(tmp_path, order):
    for number, value in enumerate(order, start=1):
        write_sample(tmp_path, number, value, 0.6 * value)
    samples, void = offset_record.read_samples(tmp_path)
    assert not void
    text = "\n".join(offset_record.record(samples, void, "cmd"))
    # mean 1, sample sigma 2 at 1.65 V; twice that at 2.8 V, minus at 0.5 V
    assert "  1.65 V      +1.000        2.000" in text
    assert "  2.80 V      +2.000        4.000" in text
    assert "  0.50 V      -1.000        2.000" in text
    assert "1.800 mV" in text and "1 of 3 samples beyond 1.5 mV" in text
    assert "MISS tt_sample_" in text


def test_histogram_counts_each_sample_once():
    lines = offset_record.histogram([0.1, 0.2, -0.3, 0.6])
    assert [int(line.split()[4]) for line in lines] == [1, 2, 1]


def test_garbled_and_missing_logs_are_void(tmp_path):
    write_sample(tmp_path, 1, 0.5, 0.2)
    broken = tmp_path / "tt_sample_2"
    broken.mkdir()
    (broken / "command.log").write_text("offset_mv = 0.3\ntrim: no operating point\n")
    (tmp_path / "tt_sample_3").mkdir()
    samples, void = offset_record.read_samples(tmp_path)
    assert list(samples) == ["tt_sample_1"]
    assert set(void) == {"tt_sample_2", "tt_sample_3"}
    record = tmp_path / "record.txt"
    assert offset_record.main([str(tmp_path), "cmd", str(record)]) == 1
    assert "VOID tt_sample_3: no command.log" in record.read_text()


def test_a_folder_without_samples_fails(tmp_path):
    with pytest.raises(offset_record.RecordError):
        offset_record.read_samples(tmp_path)
    with pytest.raises(offset_record.RecordError):
        offset_record.read_samples(tmp_path / "missing")


def test_a_figure_that_is_no_number_makes_its_sample_void(tmp_path):
    write_sample(tmp_path, 1, 0.5, 0.2)
    broken = write_sample(tmp_path, 2, 0.5, 0.2)
    (broken / "command.log").write_text((broken / "command.log").read_text().replace("offset_mv = 0.2000",
                                                                                      "offset_mv = nan-ish"))
    samples, void = offset_record.read_samples(tmp_path)
    assert list(samples) == ["tt_sample_1"]
    assert "is not a number" in void["tt_sample_2"]


def test_residual_statistics_and_void_counted_as_miss(tmp_path):
    for number, value in enumerate((1.0, -1.0, 3.0), start=1):
        write_sample(tmp_path, number, value, 0.6 * value)
    (tmp_path / "tt_sample_4").mkdir()
    samples, void = offset_record.read_samples(tmp_path)
    text = "\n".join(offset_record.record(samples, void, "cmd"))
    # residuals 0.3, -0.3 and 0.9 mV: mean 0.3, sample sigma 0.6
    assert "  1.65 V      +0.300        0.600" in text and "residual_mid_mv" in text
    assert "misses, a void sample counted as one: 2 of 4" in text


def test_sample_without_residual_is_void(tmp_path):
    sample = write_sample(tmp_path, 1, 1.0, 0.5)
    log = sample / "command.log"
    log.write_text(log.read_text().replace("residual_mid_mv", "other_mv"))
    samples, void = offset_record.read_samples(tmp_path)
    assert not samples and "residual_mid_mv" in void["tt_sample_1"]
