import shutil
from pathlib import Path

import pytest

from fescue_sizer import layout, views
from fescue_sizer.errors import FescueError

ROOT = Path(__file__).resolve().parent.parent

LEF = """VERSION 5.7 ;
MACRO ffbias
  CLASS BLOCK ;
  PIN VDD
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 0.400 0.400 ;
    END
  END VDD
  PIN VSS
    PORT
      LAYER met1 ;
        RECT 1.000 0.000 1.400 0.400 ;
    END
  END VSS
  PIN IBIAS
    PORT
      LAYER met2 ;
        RECT 2.000 0.000 2.400 0.400 ;
    END
  END IBIAS
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 3.000 3.000 ;
  END
END ffbias
END LIBRARY
"""
PORTS = ("VDD", "VSS", "IBIAS")


# PINS
def test_every_port_on_metal_passes():
    assert views.check(LEF, PORTS) == {"VDD": ["met3"], "VSS": ["met1"], "IBIAS": ["met2"]}


@pytest.mark.parametrize("text, message", [
    (LEF.replace("PIN IBIAS", "PIN IREF").replace("END IBIAS", "END IREF"), "where the ports are"),
    (LEF.replace("  PIN IBIAS", "  PIN EXTRA\n  END EXTRA\n  PIN IBIAS"), "where the ports are"),
    (LEF.replace("LAYER met1 ;\n        RECT 1.000", "LAYER li1 ;\n        RECT 1.000"), "VSS on li1"),
    (LEF.replace("      LAYER met2 ;\n", ""), "IBIAS on no layer"),
    (LEF.replace("END LIBRARY\n", ""), "no END LIBRARY"),
    (LEF[:LEF.index("  END VSS")], "pin VSS has no END"),
    (LEF.replace("  PIN IBIAS", "  PIN VDD\n    PORT\n      LAYER met3 ;\n    END\n  END VDD\n  PIN IBIAS"),
     "pin VDD a second time"),
])
def test_a_wrong_or_cut_lef_fails(text, message):
    with pytest.raises(FescueError, match=message):
        views.check(text, PORTS)


def test_unknown_cell_fails():
    with pytest.raises(FescueError, match="unknown cell 'nocell'"):
        views.ports_of("nocell")


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(FescueError, match="no such GDS file"):
        views.lef("ffbias", gds=tmp_path / "none.gds", out=tmp_path / "ffbias.lef", folder=tmp_path / "run")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\xff\xff")
    with pytest.raises(FescueError, match="garbled.gds"):
        views.lef("ffbias", gds=garbled, out=tmp_path / "ffbias.lef", folder=tmp_path / "run")
    assert not (tmp_path / "ffbias.lef").exists()


# DRAWN BY MAGIC
def test_the_bias_cells_lef_has_its_ports_on_metal(tmp_path, monkeypatch):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    monkeypatch.chdir(tmp_path)
    shutil.copytree(ROOT / "spec", tmp_path / "spec")
    gds = layout.build("spec/ffbias.toml", tmp_path / "ffbias.tcl", tmp_path / "ffbias.gds")
    out = views.lef("ffbias", gds=gds, out=tmp_path / "ffbias.lef", folder=tmp_path / "run")
    text = out.read_text()
    assert text.startswith("# Written by fescue-sizer views ffbias")
    assert set(views.check(text, PORTS)) == set(PORTS)
    assert "  OBS" in text
