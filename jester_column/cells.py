import dataclasses
import importlib


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str

    def stage(self, stage):
        return importlib.import_module(f"jester_column.{stage}.{self.name}")

    @property
    def sizing(self):
        return self.stage("sizing")

    @property
    def schematic(self):
        return self.stage("schematic")

    @property
    def layout(self):
        return self.stage("layout")


CELLS = (Cell("cap_pair"), Cell("ladder"), Cell("comparator"), Cell("tap_mux"), Cell("pixel_bias"),
         Cell("sample_switch"), Cell("level_shifter"))


def names():
    return [cell.name for cell in CELLS]
