"""Three-sigma table of a mismatch sweep"""

import pytest

from ascr2r import mismatch
from ascr2r.measure import BadRecord

CONFIG = """
[[spec]]
name = "carry"
figure = "carry.step_lsb"
min = 0.25
max = 1.75
unit = "LSB"

[[spec]]
name = "error"
figure = "calibration.error_mv"
max = 2.0
unit = "mV"
"""


def write_config(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text(CONFIG)
    return config


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_known_samples_give_their_mean_sigma_and_misses():
    values = [0.2, 1.0, 1.0, 1.8]
    result = mismatch.statistics(values, {"min": 0.25, "max": 1.75})
    assert result["mean"] == pytest.approx(1.0)
    assert result["sigma"] == pytest.approx((1.28 / 3) ** 0.5)
    assert result["high"] == pytest.approx(1.0 + 3 * (1.28 / 3) ** 0.5)
    assert result["misses"] == 2


@pytest.mark.parametrize("values", [[0.5, 1.9, 1.2], [1.2, 1.9, 0.5]])
def test_worst_against_a_maximum_in_both_orders(values):
    assert mismatch.statistics(values, {"max": 2.0})["worst"] == 1.9


@pytest.mark.parametrize("values", [[0.9, 0.3, 1.6], [1.6, 0.3, 0.9]])
def test_worst_inside_a_band_in_both_orders(values):
    assert mismatch.statistics(values, {"min": 0.25, "max": 1.75})["worst"] == 0.3


def test_table_reads_samples_by_row(tmp_path):
    config = write_config(tmp_path)
    values = write_values(
        tmp_path,
        [
            "carry,tt_27C_1v80 sample 1,0.9,LSB,extracted",
            "carry,tt_27C_1v80 sample 2,1.1,LSB,extracted",
            "error,tt_27C_1v80 sample 1,2.5,mV,schematic",
            "error,tt_27C_1v80 sample 2,0.5,mV,schematic",
        ],
    )
    text = mismatch.table(values, config, ["carry", "error"], "signoff sim", ["tt_27C_1v80"])
    assert "| carry | LSB | 2 | 1 |" in text
    assert "| error | mV | 2 | 1.5 |" in text
    assert text.rstrip().endswith("| at most 2 | no | 1 |  |  |")


def test_table_keeps_the_corners_apart(tmp_path):
    config = write_config(tmp_path)
    values = write_values(
        tmp_path,
        [
            "carry,tt_27C_1v80 sample 1,0.9,LSB,extracted",
            "carry,tt_27C_1v80 sample 2,1.1,LSB,extracted",
            "carry,ss_n40C_1v62 sample 1,0.5,LSB,extracted",
            "carry,ss_n40C_1v62 sample 2,0.7,LSB,extracted",
        ],
    )
    text = mismatch.table(values, config, ["carry"], "signoff sim", ["tt_27C_1v80", "ss_n40C_1v62"])
    typical, slow = text.split("## tt_27C_1v80")[1].split("## ss_n40C_1v62")
    assert "| carry | LSB | 2 | 1 |" in typical
    assert "| carry | LSB | 2 | 0.6 |" in slow


def test_table_fails_on_a_corner_without_samples(tmp_path):
    config = write_config(tmp_path)
    values = write_values(tmp_path, ["carry,tt_27C_1v80 sample 1,0.9,LSB,extracted"])
    with pytest.raises(BadRecord):
        mismatch.table(values, config, ["carry"], "signoff sim", ["tt_27C_1v80", "ff_105C_1v98"])


@pytest.mark.parametrize(
    "values, band",
    [([-0.3, 0.3], "yes"), ([0.3, -0.3], "yes"), ([1.0, 1.8], "no"), ([1.8, 1.0], "no")],
)
def test_signed_band_against_a_symmetric_limit(values, band):
    result = mismatch.statistics(values, {"min": -2.0, "max": 2.0})
    assert result["band"] == band
    mean = sum(values) / 2
    sigma = abs(values[0] - values[1]) / 2 ** 0.5
    assert result["magnitude"] == pytest.approx(abs(mean) + 3 * sigma)


def test_one_sided_bands():
    assert mismatch.statistics([20.5, 21.5], {"min": 20.0})["band"] == "no"
    assert mismatch.statistics([21.9, 22.1], {"min": 20.0})["band"] == "yes"
    assert mismatch.statistics([1.6, 1.62], {"max": 1.75})["band"] == "yes"


@pytest.mark.parametrize(
    "line",
    [
        "carry,tt_27C_1v80 sample 1,abc,LSB,extracted",
        "carry,tt_27C_1v80 sample 1,nan,LSB,extracted",
        "carry,tt_27C_1v80,1.0,LSB,extracted",
    ],
)
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(BadRecord):
        mismatch.read_samples(write_values(tmp_path, [line]), ["carry"])


def test_missing_row_fails(tmp_path):
    values = write_values(tmp_path, ["error,tt_27C_1v80 sample 1,0.5,mV,schematic"])
    with pytest.raises(BadRecord):
        mismatch.read_samples(values, ["carry"])


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,wh")
    with pytest.raises(BadRecord):
        mismatch.read_samples(path, ["carry"])


SMALLEST_STEP = """
[[spec]]
name = "smallest_step"
figure = "model.smallest_step_lsb"
min = 0.5
unit = "LSB"

[[spec]]
name = "inl"
figure = "model.inl_lsb"
max = 1.5
unit = "LSB"
"""


@pytest.mark.parametrize(
    "steps, held",
    [([0.80, 0.82, 0.84], "yes"), ([0.84, 0.82, 0.80], "yes"), ([1.0, 0.51, 1.0], "no"), ([0.51, 1.0, 1.0], "no")],
)
def test_smallest_step_band_must_stay_above_zero(tmp_path, steps, held):
    config = tmp_path / "limits.toml"
    config.write_text(SMALLEST_STEP)
    values = write_values(
        tmp_path, [f"smallest_step,ss_n40C_1v62 sample {index},{value},LSB,schematic" for index, value in enumerate(steps)]
    )
    text = mismatch.table(values, config, ["smallest_step"], "signoff sim", ["ss_n40C_1v62"])
    row = next(line for line in text.splitlines() if line.startswith("| smallest_step"))
    assert row.endswith(f"| mean - 3 sigma above 0 | {held} |")

    # every sample meets the row's limit of 0.5 LSB, so only the budget can tell them apart
    assert "| at least 0.5 | " in row and row.split("|")[12].strip() == "0"


def test_inl_budget_holds_at_tt_only(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text(SMALLEST_STEP)
    lines = []
    for corner in ("tt_27C_1v80", "ff_105C_1v98"):
        lines += [f"inl,{corner} sample {index},{value},LSB,schematic" for index, value in enumerate([0.3, 0.4, 0.5])]
    text = mismatch.table(write_values(tmp_path, lines), config, ["inl"], "signoff sim", ["tt_27C_1v80", "ff_105C_1v98"])
    typical, fast = text.split("## tt_27C_1v80")[1].split("## ff_105C_1v98")
    assert "| mean + 3 sigma at most 0.5 | no |" in typical
    assert fast.rstrip().endswith("| 0 |  |  |")
