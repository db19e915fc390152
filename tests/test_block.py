import subprocess
from pathlib import Path

import pytest

from wisket import block

ROOT = Path(__file__).resolve().parent.parent
ROUTED = ROOT / "build" / "block" / "6_final.odb"
# the characterised cells, which have Liberty and Verilog views and stand in the block, are the Makefile's CELLS
CELLS = next(line.split(":=")[1].split() for line in (ROOT / "Makefile").read_text().splitlines()
             if line.startswith("CELLS :="))
REGISTERS = 64

EDIT = """
import sys
import odb

database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
block = database.getChip().getBlock()
for instance in block.getInsts():
    instance.setDoNotTouch(False)
for net in block.getNets():
    net.setDoNotTouch(False)
{edit}
odb.write_db(database, sys.argv[2])
"""

DISCONNECT_SUPPLY = """
block.findInst("clock_inverter_1").findITerm("VDD").disconnect()
"""

INSERT_BUFFER = """
driver = block.findInst("clock_inverter_2").findITerm("Y")
register_net = driver.getNet()
inserted = odb.dbNet_create(block, "clk_inserted")
buffer = odb.dbInst_create(block, database.findMaster("sg13g2_buf_1"), "inserted_buffer")
driver.disconnect()
driver.connect(inserted)
buffer.findITerm("A").connect(inserted)
buffer.findITerm("X").connect(register_net)
"""

SECOND_DRIVER = """
register_net = block.findInst("clock_driver").findITerm("X").getNet()
buffer = odb.dbInst_create(block, database.findMaster("sg13g2_buf_1"), "second_driver")
buffer.findITerm("X").connect(register_net)
"""


def edited(tmp_path, edit):
    script = tmp_path / "edit.py"
    script.write_text(EDIT.format(edit=edit))
    copy = tmp_path / "edited.odb"
    subprocess.run(["openroad", "-python", "-exit", str(script), str(ROUTED), str(copy)],
                   check=True, capture_output=True)
    return copy


def run(odb_path, cells=CELLS, registers=REGISTERS):
    arguments = [str(odb_path), "--cells", *cells, "--registers", str(registers)]
    return block.main(arguments)


@pytest.fixture(scope="module")
def routed():
    assert ROUTED.is_file(), "build the block first: make block"
    return block.read(ROUTED)


def test_routed_block_uses_every_cell_in_the_clock_chain(routed):
    chain, register_net, problems = block.check(routed, CELLS, REGISTERS)

    assert problems == []
    assert [master for _, master in chain] == ["CKBUF_X8", "CKINV_X6", "CKINV_X6", "SCEBUF_X16"]
    assert block.drivers(routed, register_net) == [(chain[-1][0], "X")]
    assert routed["ports"]["clk"] == "clk"


def test_routed_block_supplies(routed):
    for instance in routed["instances"].values():
        if instance["master"] in CELLS:
            assert instance["pins"]["VDD"] == "VDD"
            assert instance["pins"]["VSS"] == "VSS"


def test_command_passes_on_the_routed_block(capsys):
    assert run(ROUTED) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "block connections pass"


def test_disconnected_supply_fails(tmp_path, capsys):
    assert run(edited(tmp_path, DISCONNECT_SUPPLY)) == 1
    assert "clock_inverter_1 (CKINV_X6) has VDD on None" in capsys.readouterr().err


def test_buffer_before_the_register_fails(tmp_path, capsys):
    assert run(edited(tmp_path, INSERT_BUFFER)) == 1
    assert "clock net clk_inserted drives inserted_buffer/A" in capsys.readouterr().err


def test_second_driver_on_the_register_net_fails(tmp_path, capsys):
    assert run(edited(tmp_path, SECOND_DRIVER)) == 1
    assert "is driven by" in capsys.readouterr().err


@pytest.mark.parametrize("registers", [REGISTERS - 1, REGISTERS + 1])
def test_register_count_just_off_fails(routed, registers):
    _, _, problems = block.check(routed, CELLS, registers)
    assert problems == [f"64 of 64 sg13g2_dfrbp_1 are on clk_register, "
                        f"not {registers} of {registers}"]


def test_cell_missing_from_the_block_fails(routed):
    _, _, problems = block.check(routed, [*CELLS, "CKINV_X3"], REGISTERS)
    assert "CKINV_X3 is not used in the block" in problems


def test_missing_database_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no such routed database"):
        block.read(tmp_path / "absent.odb")
    assert run(tmp_path / "absent.odb") == 1


def test_garbled_database_fails(tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(ROUTED.read_bytes()[:4096])
    with pytest.raises(block.BlockError, match="could not read"):
        block.read(garbled)


def test_clock_loop_fails():
    design = {
        "ports": {"clk": "a"},
        "instances": {
            "first": {"master": "CKINV_X6", "pins": {"A": "a", "Y": "b"}, "outputs": ["Y"]},
            "second": {"master": "CKINV_X6", "pins": {"A": "b", "Y": "a"}, "outputs": ["Y"]},
        },
    }
    with pytest.raises(block.BlockError, match="the clock chain loops at first"):
        block.clock_chain(design, ["CKINV_X6"], "clk")
