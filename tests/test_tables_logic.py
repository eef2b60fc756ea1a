import numpy as np
import pytest
import scipy.io

from finch import FinchError
from finch import pdk
from finch import tables
from finch.sizing.bank import Bank

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"
LOGIC_DEVICES = (NFET, PFET)

# past a limit by far more than the look-up's 1e-9 slack, and far less than a grid step
STEP = 1e-6


@pytest.fixture(scope="module")
def table(table_of):
    opened = {}

    def opener(device, corner="ff", temp=85):
        key = (device, corner, temp)
        if key not in opened:
            opened[key] = table_of(*key)
        return opened[key]
    return opener


def assert_cause(error, *parts):
    message = str(error.value)
    assert "\n" not in message, message
    for part in parts:
        assert part in message, message


def rewrite(source, target, **changes):
    """Copy a table with fields replaced, or dropped where the new value is None."""
    contents = scipy.io.loadmat(source)
    (name,) = [key for key in contents if not key.startswith("__")]
    record = contents[name]
    fields = {field: record[field][0, 0] for field in record.dtype.names}
    for field, value in changes.items():
        if value is None:
            del fields[field]
        else:
            fields[field] = value
    target.parent.mkdir(parents=True, exist_ok=True)
    scipy.io.savemat(target, {name: fields})


# device list

def test_logic_sizes_of_the_device_list():
    for name in LOGIC_DEVICES:
        assert pdk.device(name).logic_width == 0.42
        assert pdk.device(name).logic_lengths == (1.0, 2.0, 4.0)
    assert pdk.device("nfet_03v3_nvt").logic_width is None
    assert pdk.device("nfet_03v3_nvt").logic_lengths == ()


# refusals

@pytest.mark.parametrize("device", LOGIC_DEVICES)
@pytest.mark.parametrize("length", (1.5, 0.5, 8.0))
def test_length_not_tabled_refused(table, device, length):
    with pytest.raises(FinchError) as error:
        table(device).logic_current(length, 0.0, 0.75)
    assert_cause(error, f"L = {length:g} um", "not a logic length", device, "1, 2, 4 um")


@pytest.mark.parametrize("device", LOGIC_DEVICES)
@pytest.mark.parametrize("axis, value", [
    ("VDS", pdk.VDS[-1] + STEP),
    ("VDS", -STEP),
    ("VGS", pdk.VGS_MAX + STEP),
    ("VGS", tables.LOGIC_VGS_FLOOR - STEP),
])
def test_voltage_outside_refused(table, device, axis, value):
    point = {"vgs": 0.0, "vds": 0.75, axis.lower(): value}
    with pytest.raises(FinchError) as error:
        table(device).logic_current(2.0, **point)
    assert_cause(error, f"{axis} = {value:g} V", "outside", device)


@pytest.mark.parametrize("argument", ("length", "vgs", "vds"))
def test_not_a_number_refused(table, argument):
    point = {"length": 2.0, "vgs": 0.0, "vds": 0.75, argument: np.nan}
    with pytest.raises(FinchError) as error:
        table(PFET).logic_current(**point)
    assert_cause(error, "is not a number")


def test_device_without_logic_data_refused(table):
    with pytest.raises(FinchError) as error:
        table("nfet_03v3_nvt").logic_current(2.0, 0.0, 0.75)
    assert_cause(error, "nfet_03v3_nvt", "no logic-width data")


# edges and extrapolation

@pytest.mark.parametrize("device", LOGIC_DEVICES)
def test_grid_points_read_as_tabled(table, device):
    opened = table(device)
    for k, length in enumerate(opened.logic_lengths):
        for g, d in ((0, 0), (30, 14), (-1, -1)):
            value = opened.logic_current(length, opened.axes[1][g], opened.axes[2][d])
            assert value == pytest.approx(np.exp(opened.logic_log[k, g, d]), rel=1e-9)


@pytest.mark.parametrize("device", LOGIC_DEVICES)
def test_below_vds_grid_falls_to_zero(table, device):
    opened = table(device)
    first = pdk.VDS[0]
    at_first = opened.logic_current(2.0, 0.0, first)
    assert opened.logic_current(2.0, 0.0, first / 2) == pytest.approx(at_first / 2, rel=1e-9)
    assert opened.logic_current(2.0, 0.0, 0.0) == 0.0


@pytest.mark.parametrize("device", LOGIC_DEVICES)
def test_below_vgs_grid_follows_first_slope(table, device):
    opened = table(device)
    step = 2 * pdk.VGS_STEP
    at_floor, above = opened.logic_current(2.0, np.array([0.0, step]), 0.75)
    assert opened.logic_current(2.0, -step, 0.75) == pytest.approx(at_floor ** 2 / above, rel=1e-9)
    assert opened.logic_current(2.0, tables.LOGIC_VGS_FLOOR, 0.75) > 0


# table files

@pytest.mark.parametrize("field, variant, cause", [
    ("LOGIC_ID", "missing", "lacks LOGIC_ID"),
    ("LOGIC_ID", "two lengths", "LOGIC_ID has shape"),
    ("LOGIC_ID", "one length", "LOGIC_ID has shape"),
    ("LOGIC_ID", "not a number", "LOGIC_ID holds non-finite values"),
    ("LOGIC_ID", "zero", "LOGIC_ID is not positive"),
    ("LOGIC_ID", "text", "LOGIC_ID is not numeric"),
    ("LOGIC_W", "0.5 um", "LOGIC_W is not the 0.42 um"),
    ("LOGIC_W", "missing", "lacks LOGIC_W"),
    ("LOGIC_L", "missing", "lacks LOGIC_L"),
])
def test_bad_logic_field_refused(table, tmp_path, field, variant, cause):
    values = np.exp(table(PFET).logic_log)
    least = values == values.min()
    replacement = {"missing": None, "two lengths": values[:2], "one length": values[0],
                   "not a number": np.where(least, np.nan, values), "zero": np.where(least, 0.0, values),
                   "text": "garbled", "0.5 um": 0.5}[variant]
    target = tables.table_path(tmp_path, PFET, "ff", 85)
    rewrite(table(PFET).path, target, **{field: replacement})
    with pytest.raises(FinchError) as error:
        tables.load(PFET, "ff", 85, tmp_path)
    assert_cause(error, cause, str(target))


def test_rewritten_table_still_reads(table, tmp_path):
    target = tables.table_path(tmp_path, PFET, "ff", 85)
    rewrite(table(PFET).path, target)
    copy = tables.load(PFET, "ff", 85, tmp_path)
    assert copy.logic_current(2.0, 0.0, 0.3) == table(PFET).logic_current(2.0, 0.0, 0.3)


# bank

@pytest.mark.parametrize("device", LOGIC_DEVICES)
@pytest.mark.parametrize("order", (("tt", "ff"), ("ff", "tt")))
def test_bank_reads_as_the_tables(table, device, order):
    temps = {"tt": 27, "ff": 85}
    listed = [table(device, corner, temps[corner]) for corner in order]
    bank = Bank(pdk.device(device), listed)
    vgs = np.array([-0.3, -0.013, 0.0, 0.055, 0.4, 1.2])[:, None]
    vds = np.array([0.0, 0.02, 0.05, 0.325, 0.75, 1.6])[None, :]
    for length in pdk.device(device).logic_lengths:
        for index, opened in enumerate(listed):
            corner = np.full(np.broadcast_shapes(vgs.shape, vds.shape), index)
            found = bank.logic_current(corner, length, vgs, vds)
            assert found.shape == corner.shape
            np.testing.assert_allclose(found, opened.logic_current(length, vgs, vds), rtol=1e-12, atol=0.0)
    mixed = bank.logic_current(np.array([0, 1]), 2.0, 0.0, 0.3)
    assert mixed.tolist() == pytest.approx([opened.logic_current(2.0, 0.0, 0.3) for opened in listed], rel=1e-12)


def test_bank_refuses_as_the_tables(table):
    bank = Bank(pdk.device(PFET), [table(PFET, "tt", 27), table(PFET, "ff", 85)])
    with pytest.raises(FinchError) as error:
        bank.logic_current(np.array([0, 1]), 1.5, 0.0, 0.3)
    assert_cause(error, "L = 1.5 um", "not a logic length")
    with pytest.raises(FinchError) as error:
        bank.logic_current(np.array([0, 1]), 2.0, 0.0, np.array([0.3, pdk.VDS[-1] + STEP]))
    assert_cause(error, "VDS", "outside")
    with pytest.raises(FinchError) as error:
        bank.logic_current(np.array([0, 2]), 2.0, 0.0, 0.3)
    assert_cause(error, "corner indices")


def test_bank_without_logic_data_refused(table):
    bank = Bank(pdk.device("nfet_03v3_nvt"), [table("nfet_03v3_nvt", "tt", 27), table("nfet_03v3_nvt")])
    with pytest.raises(FinchError) as error:
        bank.logic_current(np.array([0]), 2.0, 0.0, 0.3)
    assert_cause(error, "nfet_03v3_nvt", "no logic-width data")
