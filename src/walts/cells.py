import importlib
from dataclasses import dataclass, field
from pathlib import Path

from walts import WaltsError, views
from walts.spec import load_table, locked_corners, named

# Sizing order: a cell comes after every cell whose netlist it needs.
CELLS = ("bgr_core", "bgr_ota", "bgr")


@dataclass(frozen=True)
class Need:
    """The netlist of another cell that a sizing reads: 'extracted' or the 'xschem' netlist."""
    cell: str
    view: str

    def path(self, root):
        return Path(root) / "build" / self.view / f"{self.cell}.spice"

    @property
    def description(self):
        kind = "extracted" if self.view == "extracted" else "netlisted"
        return f"the {kind} {self.cell} netlist"


@dataclass(frozen=True)
class Job:
    """What the sizing of one cell reads."""
    root: Path
    source: str                 # the table's file, as the generated files name it
    tables: dict                # section -> checked table
    netlists: dict              # cell -> (path, text) of each need
    build_dir: Path

    def corners(self):
        """(Corner, supply) of every locked corner."""
        return locked_corners(self.root)

    def relative(self, path):
        """A path as the summaries name it, from the root where it lies below it."""
        return relative(path, self.root)


@dataclass(frozen=True)
class Sized:
    """What the sizing of one cell gives the flow."""
    design: object
    drawing: object             # what the generated files hold
    summary: str                # Markdown
    build_files: dict = field(default_factory=dict)     # path under the root -> text


def relative(path, root):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()


def module(name):
    """The module of a cell of the flow."""
    if name not in CELLS:
        raise WaltsError(f"no cell {name}; the cells are {', '.join(CELLS)}")
    return importlib.import_module(f"walts.{name}")


def modules():
    return [module(name) for name in CELLS]


def generated(cell, drawing, source):
    """{path under the root: text} of the committed files that a cell's sizing writes."""
    return {
        Path("xschem") / f"{cell.NAME}.sch": cell.schematic(drawing, source),
        Path("xschem") / f"{cell.NAME}.sym": cell.symbol(source),
        Path("layout") / f"{cell.NAME}_sizes.tcl": cell.sizes_tcl(drawing, source),
    }


# INPUTS OF A SIZING

def read_tables(cell, spec_path):
    """Every table that the cell reads, each checked by the cell that owns it before any run."""
    tables = {section: load_table(spec_path, section) for section in cell.SECTIONS}
    for section in reversed(cell.SECTIONS):
        with named(spec_path, section):
            module(section).check(tables)
    for view in views.VIEWS:
        views.library(view)
    return tables


def read_netlists(cell, root, given):
    """{cell: (path, text)} of the netlists of other cells that the sizing needs."""
    unknown = sorted(set(given) - {need.cell for need in cell.NEEDS})
    if unknown:
        raise WaltsError(f"walts size --cell {cell.NAME} reads no netlist of "
                         f"{', '.join(unknown)}")
    found = {}
    for need in cell.NEEDS:
        path = Path(given[need.cell]) if need.cell in given else need.path(root)
        try:
            found[need.cell] = (path, path.read_text())
        except OSError as error:
            raise WaltsError(f"{path}: cannot read {need.description}, which walts size "
                             f"--cell {cell.NAME} needs: {error.strerror}") from None
    return found


def netlist_options(values):
    given = {}
    for value in values or ():
        name, separator, path = value.partition("=")
        if not separator or not name or not path:
            raise WaltsError(f"--netlist {value}: give CELL=PATH")
        given[name] = path
    return given
