from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import yaml

from dumpling_bias.errors import DesignError

KIT = "sky130"
TECH_FILE = "sky130.yaml"


@dataclass(frozen=True)
class Technology:
    name: str
    unit_um: float
    grid_nm: int
    layers: dict        # name -> {purpose: (layer, datatype)}
    rules: dict         # name -> nm (int) or list of nm

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise DesignError(f"technology {self.name} has no rule {name}") from None

    def write_layermap(self, path):
        lines = ["# name purpose layer datatype"]
        for name, purposes in self.layers.items():
            for purpose, (layer, datatype) in purposes.items():
                lines.append(f"{name} {purpose} {layer} {datatype}")
        Path(path).write_text("\n".join(lines) + "\n")
        return Path(path)


def to_nm(value_um):
    return int(round(value_um * 1000))


def load(kit=KIT):
    if kit != KIT:
        raise DesignError(f"no layout technology for kit {kit!r}; only {KIT} is drawn")
    text = resources.files("dumpling_bias.layout").joinpath(TECH_FILE).read_text()
    data = yaml.safe_load(text)

    rules = {}
    for name, value in data["rules"].items():
        rules[name] = [to_nm(v) for v in value] if isinstance(value, list) else to_nm(value)

    # areas stay in um^2 but are compared in nm^2
    for name in ("li_area", "met1_area", "met2_area", "met3_area"):
        rules[name] = int(round(data["rules"][name] * 1e6))

    return Technology(
        name=kit,
        unit_um=data["unit_um"],
        grid_nm=to_nm(data["manufacturing_grid_um"]),
        layers={k: {p: tuple(v) for p, v in d.items()} for k, d in data["layers"].items()},
        rules=rules,
    )
