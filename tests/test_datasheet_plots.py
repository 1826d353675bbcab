"""The plot script's reading of ngspice wrdata files, on lines typed in."""
import importlib.util

import pytest

from conftest import ROOT

SCRIPT = ROOT / "doc" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

# as ngspice writes them with wr_singlescale and wr_vecnames
KNOWN = """ time              v(vout)           i(vsup)          
 0.0000000000e+00  1.2008859202e+00 -2.1000000000e-02 
 2.0000000000e-08  1.1980000000e+00 -4.0500000000e-02 
 4.0000000000e-08  3.0000000000e-01 -1.4600000000e-01 
"""


def test_known_columns(tmp_path):
    path = tmp_path / "plot.dat"
    path.write_text(KNOWN)
    data = plots.read_wrdata(path)
    assert list(data) == ["time", "v(vout)", "i(vsup)"]
    assert data["time"] == pytest.approx([0, 20e-9, 40e-9], abs=1e-15)
    assert data["v(vout)"] == pytest.approx([1.2008859202, 1.198, 0.3], rel=1e-9)
    assert data["i(vsup)"] == pytest.approx([-0.021, -0.0405, -0.146], rel=1e-9)


def test_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="cannot read .*plot.dat"):
        plots.read_wrdata(tmp_path / "plot.dat")


def test_empty_file(tmp_path):
    path = tmp_path / "plot.dat"
    path.write_text("")
    with pytest.raises(SystemExit, match="is empty"):
        plots.read_wrdata(path)


def test_header_only(tmp_path):
    path = tmp_path / "plot.dat"
    path.write_text(KNOWN.splitlines()[0] + "\n")
    with pytest.raises(SystemExit, match="holds no data"):
        plots.read_wrdata(path)


@pytest.mark.parametrize("line", [
    " 6.0000000000e-08  1.2000000000e+00 \n",
    " 6.0000000000e-08  1.2000000000e+00  nan(ind)  \n",
    " 6.0000000000e-08  nan  -1.0e-03\n",
    " 6.0000000000e-08  1.2000000000e+00 -1.0e-03  5.0e-03\n",
])
def test_garbled_line(tmp_path, line):
    path = tmp_path / "plot.dat"
    path.write_text(KNOWN + line)
    with pytest.raises(SystemExit, match="line 5 does not hold 3 numbers"):
        plots.read_wrdata(path)
