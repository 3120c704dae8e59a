import pytest

from plexbit import spice


def write(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text("* test cell\n.subckt cell A Y VDD VSS\n" + body + ".ends\n")
    return path


def test_reads_devices(tmp_path):
    path = write(tmp_path, "XMN Y A VSS VSS sg13_lv_nmos w=1.0u l=130n ng=2\n"
                           "XMP Y A VDD VDD sg13_lv_pmos\n+ w=1.5u l=0.13u\n")
    cell = spice.read(path)
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    n, p = cell.devices["XMN"], cell.devices["XMP"]
    assert (n.kind, n.finger, n.l, n.ng) == ("n", 0.5, pytest.approx(0.13), 2)
    assert (p.kind, p.w) == ("p", 1.5)


def test_the_committed_driver():
    cell = spice.read("cells/px_wld_2.spice", "px_wld_2")
    assert sorted(cell.devices) == ["XMN1", "XMN2", "XMN3", "XMP1", "XMP2", "XMP3"]


@pytest.mark.parametrize("line, message", [
    ("XMN Y A VSS VSS sg13_lv_nmos w=1.0x l=0.13u\n", "cannot read size"),
    ("XMN Y A VSS VSS sg13_lv_nmos l=0.13u\n", "no w"),
    ("XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n", "not one the generator draws"),
    ("XMN Y A VSS sg13_lv_nmos w=1u l=0.13u\n", "4 terminals"),
    ("XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u m=2\n", "use ng"),
])
def test_garbled_device_refused(tmp_path, line, message):
    with pytest.raises(spice.SchematicError, match=message):
        spice.read(write(tmp_path, line))


def test_unterminated_subckt(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt cell A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(spice.SchematicError, match="no complete"):
        spice.read(path)
