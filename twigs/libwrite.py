# ----------------------------------------------------------------------------
# libwrite.py: Liberty library from the effort model
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from .measure import error_figure

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
NS = 1e-9


class WriteError(Exception):
    pass


# ----------------------------------------------------------------------------
# Table index and inner points
# ----------------------------------------------------------------------------

# Each cell of a table is judged at the middle of its transition interval, at these
# fractions of its load interval. Delay can rise steeply at light load and flatten
# within one load interval, and the chord of such a curve misses most well short of
# the interval's centre.
LOAD_FRACTIONS = (0.25, 0.5, 0.75)


@dataclass
class TableIndex:
    transitions: list            # ns
    fanouts: list                # h

    def points(self):
        """Every index point of the table, as (transition, h)."""
        return [(transition, h) for transition in self.transitions for h in self.fanouts]

    def inner_points(self):
        """Held-out points inside every cell of the table, as (transition, h)."""
        return [((s0 + s1) / 2, h0 + fraction * (h1 - h0))
                for s0, s1 in zip(self.transitions, self.transitions[1:])
                for h0, h1 in zip(self.fanouts, self.fanouts[1:])
                for fraction in LOAD_FRACTIONS]


def bilinear(axis_1, axis_2, values, x, y):
    """Bilinear reading of a table, as OpenSTA reads it; no extrapolation."""
    axis_1, axis_2 = np.asarray(axis_1, float), np.asarray(axis_2, float)
    for axis, value, label in ((axis_1, x, "index_1"), (axis_2, y, "index_2")):
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise WriteError(f"{label} value {value} outside [{axis[0]}, {axis[-1]}]")
    i = min(max(int(np.searchsorted(axis_1, x, side="right")) - 1, 0), axis_1.size - 2)
    j = min(max(int(np.searchsorted(axis_2, y, side="right")) - 1, 0), axis_2.size - 2)
    u = (x - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    v = (y - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + u * v * values[i + 1, j + 1] + (1 - u) * v * values[i, j + 1])


def table_values(model, index):
    grid_s, grid_h = np.meshgrid(index.transitions, index.fanouts, indexing="ij")
    return model(grid_s, grid_h)


@dataclass
class InnerCheck:
    worst: float = 0.0                  # error figure of the table, read bilinearly
    where: tuple = ()
    model_worst: float = 0.0            # error figure of the model alone
    model_where: tuple = ()
    grid_worst: float = 0.0             # error figure of the table at its own index points
    grid_where: tuple = ()
    additions: dict = field(default_factory=lambda: {"transitions": set(), "fanouts": set()})


def check_inner(index, models, direct):
    """Judge the table of every quantity at the index's inner points.

    models maps quantity to a callable (transition ns, h) -> seconds; direct maps
    (transition, h) to a dict of measured quantities in seconds. Where the table misses
    in a cell and the model meets the bound there, the cell's worst such point adds its
    transition or its h to the index for each quantity, on the axis whose chord misses
    that quantity's model more.
    """
    result = InnerCheck()
    tables = {quantity: table_values(models[quantity], index) for quantity in QUANTITIES}
    splits = {}
    for point in index.inner_points():
        if point not in direct:
            raise WriteError(f"no direct run at inner point s={point[0]:.4g} ns, "
                             f"h={point[1]:.4g}")
        transition, h = point
        for quantity in QUANTITIES:
            measured = direct[point][quantity]
            model = float(models[quantity](transition, h))
            read = bilinear(index.transitions, index.fanouts, tables[quantity], transition, h)
            figure = error_figure(read, measured)
            model_figure = error_figure(model, measured)
            if not (np.isfinite(figure) and np.isfinite(model_figure)):
                raise WriteError(f"inner point s={transition:.4g} ns, h={h:.4g} {quantity}: "
                                 f"direct {measured}, model {model}, table {read}")
            if figure > result.worst:
                result.worst, result.where = figure, (quantity, transition, h)
            if model_figure > result.model_worst:
                result.model_worst, result.model_where = model_figure, (quantity, transition, h)
            if figure > 1.0 and model_figure <= 1.0:
                cell = (cell_of(index, point), quantity)
                if cell not in splits or figure > splits[cell][0]:
                    splits[cell] = (figure, quantity, point)
    for _figure, quantity, point in splits.values():
        axis = axis_to_split(index, models[quantity], point)
        result.additions[axis].add(point[0] if axis == "transitions" else point[1])
    return result


def check_grid(index, models, direct):
    """Worst error figure of the table at its own index points, where it is the model's
    value, and the (quantity, transition, h) where; every point needs a direct run."""
    worst, where = 0.0, ()
    for point in index.points():
        if point not in direct:
            raise WriteError(f"no direct run at table point s={point[0]:.4g} ns, "
                             f"h={point[1]:.4g}")
        transition, h = point
        for quantity in QUANTITIES:
            measured = direct[point][quantity]
            model = float(models[quantity](transition, h))
            figure = error_figure(model, measured)
            if not np.isfinite(figure):
                raise WriteError(f"table point s={transition:.4g} ns, h={h:.4g} {quantity}: "
                                 f"direct {measured}, model {model}")
            if figure > worst:
                worst, where = figure, (quantity, transition, h)
    return worst, where


def cell_of(index, point):
    """Lower transition and h of the table cell that holds an inner point."""
    transition, h = point
    return (max(s for s in index.transitions if s < transition),
            max(x for x in index.fanouts if x < h))


def axis_to_split(index, model, point):
    """The axis along which a straight chord misses the model more at this inner point."""
    transition, h = point
    s0 = max(s for s in index.transitions if s < transition)
    s1 = min(s for s in index.transitions if s > transition)
    h0 = max(x for x in index.fanouts if x < h)
    h1 = min(x for x in index.fanouts if x > h)
    u, v = (transition - s0) / (s1 - s0), (h - h0) / (h1 - h0)
    inside = float(model(transition, h))
    along_s = abs((1 - u) * float(model(s0, h)) + u * float(model(s1, h)) - inside)
    along_h = abs((1 - v) * float(model(transition, h0)) + v * float(model(transition, h1))
                  - inside)
    return "transitions" if along_s >= along_h else "fanouts"


def refined(index, additions):
    return TableIndex(sorted(set(index.transitions) | additions["transitions"]),
                      sorted(set(index.fanouts) | additions["fanouts"]))


# ----------------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------------

def numbers(values, digits=7):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def template_name(index_1, index_2):
    return f"twigs_delay_{len(index_1)}x{len(index_2)}"


def arc_axes(arc, time_unit, cap_unit):
    """Transition and load index of an arc's tables, in the library's units."""
    transitions = [transition * NS / time_unit for transition in arc.index.transitions]
    loads = [h * arc.cin / cap_unit for h in arc.index.fanouts]
    return transitions, loads


def templates(cells, time_unit, cap_unit):
    """One template for each table size, with the indices of its first table."""
    found = {}
    for cell in cells:
        for arc in cell.arcs:
            transitions, loads = arc_axes(arc, time_unit, cap_unit)
            found.setdefault(template_name(transitions, loads), (transitions, loads))
    return found


def template_lines(name, index_1, index_2):
    return [f"  lu_table_template ({name}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{numbers(index_1)}");',
            f'    index_2 ("{numbers(index_2)}");', "  }"]


def write_table(lines, name, index_1, index_2, values, indent):
    pad = " " * indent
    lines.append(f"{pad}{name} ({template_name(index_1, index_2)}) {{")
    lines.append(f'{pad}  index_1 ("{numbers(index_1)}");')
    lines.append(f'{pad}  index_2 ("{numbers(index_2)}");')
    rows = [f'"{numbers(row)}"' for row in values]
    joint = ", \\\n" + pad + "          "
    lines.append(f"{pad}  values ({joint.join(rows)});")
    lines.append(f"{pad}}}")


@dataclass
class ArcLiberty:
    pin: str
    sense: str
    when: str
    index: TableIndex
    cin: float                    # F, of the arc's pin
    models: dict                  # quantity -> callable
    swept: tuple                  # (least, greatest h, least, greatest transition) simulated

    def check_index(self, cell_name):
        """The table must lie inside the loads and transitions swept for this arc."""
        low_h, high_h, low_s, high_s = self.swept
        outside = [f"h={h:g}" for h in self.index.fanouts if not low_h <= h <= high_h]
        outside += [f"s={s:g} ns" for s in self.index.transitions if not low_s <= s <= high_s]
        if outside:
            arc = f"{self.pin} when {self.when}" if self.when else self.pin
            raise WriteError(f"{cell_name} {arc}: table index {', '.join(outside)} leaves "
                             f"the swept range h={low_h:g} to {high_h:g}, "
                             f"s={low_s:g} to {high_s:g} ns")


@dataclass
class CellLiberty:
    name: str
    area: float
    function: str
    output: str
    pins: dict                    # pin -> (rise C, fall C) in F
    leakage: list                 # (when, W)
    arcs: list


def library_text(name, header, corner, cells, provenance):
    """Liberty text of a library of cells, with the kit header's units and thresholds."""
    time_unit, cap_unit, leak_unit = (header.time_unit, header.capacitance_unit,
                                      header.leakage_power_unit)
    condition = header.name.split("__")[-1]
    lines = [f"/* {provenance} */", f"library ({name}) {{",
             '  technology (cmos);', '  delay_model : table_lookup;',
             f'  time_unit : "{time_unit / 1e-9:g}ns";',
             '  voltage_unit : "1V";', '  current_unit : "1mA";',
             f'  leakage_power_unit : "{leak_unit / 1e-9:g}nW";',
             '  pulling_resistance_unit : "1kohm";',
             f"  capacitive_load_unit ({cap_unit / 1e-12:g}, pf);"]
    for attribute in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                      "output_threshold_pct_rise", "output_threshold_pct_fall",
                      "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                      "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                      "slew_derate_from_library"):
        lines.append(f"  {attribute} : {getattr(header, attribute):g};")
    lines += [f"  nom_process : 1;", f"  nom_voltage : {corner.vdd:g};",
              f"  nom_temperature : {corner.temperature:g};",
              f"  default_max_transition : "
              f"{max(arc.index.transitions[-1] for cell in cells for arc in cell.arcs) * NS / time_unit:g};"
              if cells else "",
              f"  operating_conditions ({condition}) {{",
              f"    process : 1;", f"    voltage : {corner.vdd:g};",
              f"    temperature : {corner.temperature:g};", "  }",
              f"  default_operating_conditions : {condition};"]

    # table templates
    # Every table carries its own indices, which ABC, OpenSTA and twigs.liberty read in
    # place of the template's. ABC still asserts that the lengths agree with the
    # template's, so each table size gets a template of its own.
    for template, (index_1, index_2) in templates(cells, time_unit, cap_unit).items():
        lines += template_lines(template, index_1, index_2)

    for cell in cells:
        lines += cell_lines(cell, time_unit, cap_unit, leak_unit)
    lines.append("}")
    return "\n".join(line for line in lines if line != "") + "\n"


def cell_lines(cell, time_unit, cap_unit, leak_unit):
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:.6g};"]
    leakages = [value for _when, value in cell.leakage]
    lines.append(f"    cell_leakage_power : {np.mean(leakages) / leak_unit:.6g};")
    for when, value in cell.leakage:
        lines += ["    leakage_power () {", f'      when : "{when}";',
                  f"      value : {value / leak_unit:.6g};", "    }"]
    max_transition = max(arc.index.transitions[-1] for arc in cell.arcs) * NS / time_unit
    for pin, (rise, fall) in cell.pins.items():
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {(rise + fall) / 2 / cap_unit:.6g};",
                  f"      rise_capacitance : {rise / cap_unit:.6g};",
                  f"      fall_capacitance : {fall / cap_unit:.6g};",
                  f"      max_transition : {max_transition:g};", "    }"]
    top = min(arc.index.fanouts[-1] * arc.cin for arc in cell.arcs)
    lines += [f"    pin ({cell.output}) {{", "      direction : output;",
              f'      function : "{cell.function}";',
              f"      max_capacitance : {top / cap_unit:.6g};"]
    for arc in cell.arcs:
        arc.check_index(cell.name)
        transitions, loads = arc_axes(arc, time_unit, cap_unit)
        lines += ["      timing () {", f'        related_pin : "{arc.pin}";',
                  f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
        # OpenSTA writes an SDF IOPATH of a split arc with COND only from sdf_cond.
        # Without it the arcs of one pin pair share one IOPATH, and reading the SDF
        # back gives both arcs the delay of the last.
        if arc.when:
            lines += [f'        when : "{arc.when}";', f'        sdf_cond : "{arc.when}";']
        for quantity in QUANTITIES:
            values = table_values(arc.models[quantity], arc.index) / time_unit
            write_table(lines, quantity, transitions, loads, values, 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines
