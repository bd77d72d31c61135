# Process kits
import pytest

from rimos import kits


@pytest.mark.parametrize("name", sorted(kits.KITS))
def test_kit_files_are_installed(name):
    kit = kits.kit(name)
    library = kit.library_path()
    print(f"{name}: {library}, {len(kit.spiceinit_lines())} compiled models")
    assert library.is_file()
    for corner in ("tt", "ss", "ff"):
        assert kit.section(corner) in library.read_text(errors="replace")


def test_unknown_kit_refused():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.kit("nokit")


def test_unknown_corner_and_device_refused():
    kit = kits.kit("sky130A")
    with pytest.raises(kits.KitError, match="no corner 'xx'"):
        kit.section("xx")
    with pytest.raises(kits.KitError, match="no device 'jfet'"):
        kit.device("jfet")


@pytest.mark.parametrize("name, w, l", [("sky130A", 0.41, 0.15), ("sky130A", 0.42, 0.14),
                                        ("ihp-sg13g2", 0.14, 0.13), ("ihp-sg13g2", 0.15, 0.12)])
def test_device_below_least_size_refused(name, w, l):
    with pytest.raises(kits.KitError, match="below the least size"):
        kits.kit(name).instance("m1", "nfet", "d", "g", "0", "0", w, l)


def test_instance_lines():
    assert kits.kit("sky130A").instance("m1", "nfet", "d", "g", "s", "b", 0.84, 0.15) == \
        "Xm1 d g s b sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1"
    assert kits.kit("ihp-sg13g2").instance("m1", "pfet", "d", "g", "s", "b", 1.0, 0.13) == \
        "Xm1 d g s b sg13_lv_pmos w=1.0u l=0.13u ng=1"


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        kits.kit("sky130A").library_path()


def test_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="model library not found"):
        kits.kit("sky130A").library_path()


def test_finger_with_the_schematic_diffusion():
    line = kits.kit("sky130A").instance("m1", "nfet", "d", "g", "s", "b", 0.84, 0.2, junctions=True)
    assert line.endswith("ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238")


def test_kit_without_diffusion_sizes_refuses_them():
    with pytest.raises(kits.KitError, match="no diffusion sizes"):
        kits.kit("ihp-sg13g2").instance("m1", "nfet", "d", "g", "s", "b", 1.0, 0.13, junctions=True)
