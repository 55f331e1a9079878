import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kouzin.spice import SpiceError, kit_folder

root = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Kit:
    name: str
    frequency: float
    supply: float
    nmos: str
    pmos: str
    mirror_pmos: str
    length_um: float
    finger_um: float
    diode_n: str
    diode_p: str
    limits: Path
    mim_model: str = ""
    resistor_model: str = ""
    probe_prefix: str = "m"
    probe_current: str = "id"
    extraction: str = "rc"
    notes: dict = field(default_factory=dict)
    sheet_ohm: dict = field(default_factory=dict)
    cut_ohm: dict = field(default_factory=dict)

    def mos(self, name, drain, gate, source, body, model, width_um, length_um, fingers=1):
        """One transistor card in the kit's own units and finger keyword."""
        if self.name == "sky130":
            return (f"x{name} {drain} {gate} {source} {body} {model} "
                    f"w={width_um:g} l={length_um:g} nf={fingers}")
        # the input device takes the kit's rf variant, which carries the gate resistance
        rf = " rfmode=1" if model == self.nmos else ""
        return (f"x{name} {drain} {gate} {source} {body} {model} "
                f"w={width_um:g}u l={length_um:g}u ng={fingers}{rf}")

    def diode(self, name, anode, cathode, model, width_um, length_um):
        """One diode card drawn as a width by length rectangle."""
        if self.name == "sky130":
            area = width_um * length_um
            perimeter = 2 * (width_um + length_um)
            return f"x{name} {anode} {cathode} {model} area={area:g} perim={perimeter:g}"
        return f"x{name} {anode} {cathode} {model} w={width_um:g}u l={length_um:g}u"

    def resistor(self, name, plus, minus, body, width_um, length_um):
        """One high-resistance poly resistor card (res_high_po or rppd), straight, no bends."""
        if self.name == "sky130":
            return (f"x{name} {plus} {minus} {body} sky130_fd_pr__res_high_po "
                    f"w={width_um:g} l={length_um:g}")
        return f"x{name} {plus} {minus} {body} rppd w={width_um:g}u l={length_um:g}u"

    def mim(self, name, plus, minus, width_um, length_um):
        """One MiM capacitor card (cap_mim_m3_1 or cap_cmim)."""
        if self.name == "sky130":
            return f"x{name} {plus} {minus} sky130_fd_pr__cap_mim_m3_1 w={width_um:g} l={length_um:g}"
        return f"x{name} {plus} {minus} cap_cmim w={width_um:g}u l={length_um:g}u"

    def corners(self):
        """The locked corners, each with its models, as (name, process, vdd, temp, res, cap)."""
        if not self.limits.is_file():
            raise SpiceError(f"the limits file of {self.name} is missing: {self.limits}")
        table = tomllib.loads(self.limits.read_text())
        found = []
        for corner in table.get("corner", []):
            found.append((corner["name"], corner["process"], corner["vdd"], corner["temp"],
                          corner.get("res", "typ"), corner.get("cap", "typ")))
        if not found:
            raise SpiceError(f"{self.limits} names no corner")
        return found

    def temperatures(self):
        table = tomllib.loads(self.limits.read_text())
        temps = set()
        for row in table.get("spec", []):
            temps.update(row.get("at", {}).get("temp", []))
        return sorted(temps)

    def models(self, process="tt", res="typ", cap="typ"):
        """Lines that load the kit's models at one process and passive corner."""
        base = kit_folder(self.name)
        if self.name == "sky130":
            library = base / "libs.tech" / "combined"
            passive = {"typ": "nom", "low": "low", "high": "high"}
            rescap = {"typ": "typical", "low": "low", "high": "high"}
            if res not in passive or cap not in passive:
                raise SpiceError(f"sky130 passive corners are typ, low or high, not {res}/{cap}")
            lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                     ".param process_mc_factor=1", ".param mismatch_factor=1"]
            files = [f"continuous/parameters_fet_{process}.spice",
                     f"continuous/parameters_res_{passive[res]}.spice",
                     f"continuous/parameters_cap_{passive[cap]}.spice"]
            files += [f"continuous/models_{part}.spice"
                      for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
            files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                      f"rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice",
                      f"rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice"]
            for name in files:
                if not (library / name).is_file():
                    raise SpiceError(f"model file missing: {library / name}")
            return lines + [f".include {library / name}" for name in files]
        library = base / "libs.tech" / "ngspice" / "models"
        if res not in ("typ", "bcs", "wcs") or cap not in ("typ", "bcs", "wcs"):
            raise SpiceError(f"sg13g2 passive corners are typ, bcs or wcs, not {res}/{cap}")
        sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerRES.lib", f"res_{res}"),
                    ("cornerCAP.lib", f"cap_{cap}"),
                    ("cornerDIO.lib", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
        for name, _ in sections:
            if not (library / name).is_file():
                raise SpiceError(f"model file missing: {library / name}")
        return [f".lib {library / name} {section}" for name, section in sections]


kits = {
    "sky130": Kit(
        name="sky130", frequency=2.4e9, supply=1.8,
        nmos="sky130_fd_pr__nfet_01v8", pmos="sky130_fd_pr__pfet_01v8",
        mirror_pmos="sky130_fd_pr__pfet_01v8_lvt",
        length_um=0.15, finger_um=5.0,
        diode_n="sky130_fd_pr__diode_pw2nd_05v5", diode_p="sky130_fd_pr__diode_pd2nw_05v5",
        limits=root / "signoff" / "lna_sky130.limits.toml",
        mim_model="sky130_fd_pr__cap_mim_m3_1", resistor_model="sky130_fd_pr__res_high_po",
        # nominal sheet resistance and resistance of one cut, as the extract section of Magic's sky130A
        # technology file gives them (style ngspice, in milliohms there); licon_poly is its pc contact
        sheet_ohm={"poly": 48.2, "li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047,
                   "met5": 0.029},
        cut_ohm={"licon_poly": 152.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38},
    ),
    "sg13g2": Kit(
        name="sg13g2", frequency=5.25e9, supply=1.2,
        nmos="sg13_lv_nmos", pmos="sg13_lv_pmos", mirror_pmos="sg13_lv_pmos",
        length_um=0.13, finger_um=2.0,
        diode_n="dantenna", diode_p="dpantenna",
        limits=root / "signoff" / "lna_sg13g2.limits.toml",
        mim_model="cap_cmim", resistor_model="rppd", probe_prefix="n", probe_current="ids",
        # Magic 8.3.629's resistance extraction stops with a segmentation fault on a dantenna, so the
        # block is extracted with capacitance only
        extraction="c",
        # typical sheet and cut resistances of Magic's ihp-sg13g2 extract section (milliohms there); the
        # silicided gate poly is the rf model's own rshg, and Cont lands straight on Metal1
        sheet_ohm={"poly": 3.0, "met1": 0.110, "met2": 0.088, "met3": 0.088, "met4": 0.088, "met5": 0.088,
                   "topmetal1": 0.018, "topmetal2": 0.011},
        cut_ohm={"licon_poly": 15.0, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2,
                 "topvia2": 1.1},
    ),
}


def kit(name):
    if name not in kits:
        raise SpiceError(f"unknown kit {name!r}; known kits: {', '.join(sorted(kits))}")
    return kits[name]
