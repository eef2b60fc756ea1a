import pytest

import nodesets

CLEAN = """Circuit: switch control ramp at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 4111
"""


@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping", "Warning: True gmin stepping failed",
                                  "Note: Starting source stepping", "Note: Transient op started"])
def test_stepping_is_found(note):
    assert nodesets.stepped(CLEAN + note + "\n") == [note]


def test_plain_newton_is_not_stepping():
    assert nodesets.stepped(CLEAN) == []


def test_voltages_keep_nodes_only():
    log = "\n".join(["we = 9.0380054e-01", "xchannel.swg = 2.2125e-05", "vsupply#branch = -1.2e-05",
                     "m.xchannel.xslice0.xt.msky130_fd_pr__nfet_01v8_lvt#body = 5.3e-12", "i(vsupply) = 1e-05",
                     "@m.xchannel.xslice0.xn1.msky130_fd_pr__nfet_03v3_nvt[vds] = 0.4", "Note: a = b c"])
    assert nodesets.voltages(log) == {"we": pytest.approx(0.9038005), "xchannel.swg": pytest.approx(2.2125e-5)}


def test_missing_start_point_fails_in_one_line():
    with pytest.raises(FileNotFoundError) as error:
        nodesets.include("slices", "no_such_corner")
    assert "tests/nodesets.py slices" in str(error.value) and "\n" not in str(error.value)


@pytest.mark.parametrize("bench", sorted(nodesets.BENCHES))
def test_stored_start_points_are_titled_nodesets(bench):
    files = sorted(nodesets.FOLDER.glob(f"{bench}_*.spice"))
    assert files, f"no start points of {bench}"
    for path in files:
        first, *lines = path.read_text().splitlines()
        assert first == nodesets.TITLE
        assert len(lines) > 100 and all(line.startswith(".nodeset v(") for line in lines), path.name
