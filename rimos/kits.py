# Process kits
import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    library: str            # model library, below PDK_ROOT
    sections: dict          # corner name to library section
    devices: dict           # project device name to the kit's subcircuit or model
    vdd: float              # nominal supply, V
    lmin: float             # least drawn length, um
    wmin: float             # least drawn width of one finger, um
    sizes: str = "W={w} L={l} nf=1"   # instance parameters of one finger, w and l in um
    osdi: tuple = ()        # compiled device models ngspice must load first, below PDK_ROOT
    junctions: str = ""     # drain and source diffusion of one finger, as the schematic netlist gives it

    def root(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        return Path(root)

    def library_path(self):
        path = self.root() / self.library
        if not path.is_file():
            raise KitError(f"{self.name}: model library not found: {path}")
        return path

    def osdi_paths(self):
        paths = [self.root() / item for item in self.osdi]
        for path in paths:
            if not path.is_file():
                raise KitError(f"{self.name}: compiled model not found: {path}")
        return paths

    def section(self, corner):
        if corner not in self.sections:
            raise KitError(f"{self.name}: no corner {corner!r} (has {', '.join(self.sections)})")
        return self.sections[corner]

    def device(self, name):
        if name not in self.devices:
            raise KitError(f"{self.name}: no device {name!r} (has {', '.join(self.devices)})")
        return self.devices[name]

    # Instance line of one finger of a kit device
    def instance(self, name, device, drain, gate, source, body, w, l, junctions=False):
        if w < self.wmin or l < self.lmin:
            raise KitError(f"{self.name}: {device} of {w}/{l} um is below the least size {self.wmin}/{self.lmin} um")
        sizes = self.sizes.format(w=w, l=l)
        if junctions:
            if not self.junctions:
                raise KitError(f"{self.name}: no diffusion sizes are known for its devices")
            sizes += " " + self.junctions.format(area=w * 0.29, perimeter=2 * (w + 0.29), squares=0.29 / w)
        return f"X{name} {drain} {gate} {source} {body} {self.device(device)} {sizes}"

    # Lines that load the models of one corner into an ngspice deck
    def include_lines(self, corner):
        return [f".lib {self.library_path()} {self.section(corner)}"]

    # Lines of the .spiceinit that a run folder needs: compiled models load before the deck is read
    def spiceinit_lines(self):
        return [f"osdi {path}" for path in self.osdi_paths()]


KITS = {
    "sky130A": Kit(
        name="sky130A",
        library="sky130A/libs.tech/combined/sky130.lib.spice",
        sections={corner: corner for corner in ("tt", "ss", "ff", "sf", "fs")},
        devices={"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
                 "nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"},
        vdd=1.8, lmin=0.15, wmin=0.42,
        junctions="ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} nrd={squares:.6g} nrs={squares:.6g}"),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        library="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        sections={corner: f"mos_{corner}" for corner in ("tt", "ss", "ff", "sf", "fs")},
        devices={"nfet": "sg13_lv_nmos", "pfet": "sg13_lv_pmos",
                 "sg13_lv_nmos": "sg13_lv_nmos", "sg13_lv_pmos": "sg13_lv_pmos"},
        vdd=1.2, lmin=0.13, wmin=0.15, sizes="w={w}u l={l}u ng=1",
        osdi=("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",)),
}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: known kits are {', '.join(KITS)}")
    return KITS[name]
