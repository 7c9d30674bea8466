import math

import pytest

from fogwend import MeasurementError
from fogwend.operating_point import device_spread, read_raw, thermal_rise

RAW = """Title: * test
Date: none
Plotname: Operating Point
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{variables}
Values:
 0\t{values}
"""


def write_raw(tmp_path, vectors):
    variables = "\n".join(f"\t{i}\t{name}\tvoltage" for i, name in enumerate(vectors))
    values = "\n\t".join(str(value) for value in vectors.values())
    path = tmp_path / "op.raw"
    path.write_text(RAW.format(count=len(vectors), variables=variables, values=values))
    return path


def stage(prefix, currents):
    return {f"i(@q.{prefix}.x{k}.qnpn13g2[ic])": value for k, value in enumerate(currents)}


def test_rise_and_spread(tmp_path):
    vectors = {"v(xlna.xstage1.x1.t)": 12.5, "v(xlna.xrep1.xq.t)": 3.0}
    vectors.update(stage("xlna.xstage1", [1e-3] * 7 + [1.1e-3]))
    read = read_raw(write_raw(tmp_path, vectors))
    assert thermal_rise(read) == pytest.approx(12.5)
    mean = (7e-3 + 1.1e-3) / 8
    assert device_spread(read, "xlna.xstage1", 8) == pytest.approx(100 * (1.1e-3 / mean - 1))


def test_nan_thermal_node_fails(tmp_path):
    vectors = {"v(xlna.xstage1.x1.t)": math.nan}
    with pytest.raises(MeasurementError):
        thermal_rise(read_raw(write_raw(tmp_path, vectors)))


def test_too_few_devices_fail(tmp_path):
    vectors = {"v(x.t)": 1.0}
    vectors.update(stage("xlna.xstage2", [1e-3] * 4))
    with pytest.raises(MeasurementError):
        device_spread(read_raw(write_raw(tmp_path, vectors)), "xlna.xstage2", 16)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("not a raw file\n")
    with pytest.raises(MeasurementError):
        read_raw(path)
