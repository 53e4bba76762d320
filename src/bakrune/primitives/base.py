"""Views of a described cell."""

import klayout.db as db

from bakrune import netlist, tech, views


def check_name(field: str, value: str) -> None:
    if not isinstance(value, str) or not value or not value.replace("_", "").isalnum() or value[0].isdigit():
        raise ValueError(f"{field}: {value!r} is not a name")


def check_type(field: str, value, kind: type) -> None:
    if not isinstance(value, kind):
        raise ValueError(f"{field}: {value!r} is not a {kind.__name__}")


class Described:
    """Shared views; a subclass gives name, ports(), devices() and draw(cell)."""

    def subcircuit(self, form: str = "spice") -> str:
        return netlist.subcircuit(self.name, self.ports(), self.devices(), form)

    def layout(self, layout: db.Layout) -> db.Cell:
        if layout.cells() and abs(layout.dbu - tech.DBU) > 1e-12:
            raise ValueError(f"layout: its database unit {layout.dbu} um is not {tech.DBU} um")
        layout.dbu = tech.DBU
        layout.technology_name = "sg13g2"
        cell = layout.create_cell(self.name)
        self.draw(cell)
        cell.flatten(-1, True)
        outline = cell.bbox()
        cell.transform(db.Trans(-outline.left, -outline.bottom))
        return cell

    def abstract(self) -> str:
        layout = db.Layout()
        return views.lef(self.layout(layout), self.ports())
