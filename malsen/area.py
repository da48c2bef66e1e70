"""Area estimates of the blocks that are not drawn, scaled from the drawn buffer core."""
import json
import os
import re
import sys
from pathlib import Path

from malsen.waves import MeasurementError

KIT_DEVICE = re.compile(r"\b(sky130_fd_pr__\w+)\b")
CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)\b")
SIZE = re.compile(r"\b([wl])\s*=\s*(\{\w+\}|[0-9.]+(?:[eE][-+]?\d+)?)")
DEFAULT = re.compile(r"\b(\w+)\s*=\s*([0-9.]+(?:[eE][-+]?\d+)?)")
BLOCKS = ("malsen_div", "malsen_bias", "malsen_comp", "malsen_flag", "malsen_por")
DRAWN = "malsen_ota"


def _instances(path, pattern):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        code = line.split("$", 1)[0]
        if not code.lower().startswith("x"):
            continue
        found = pattern.search(code)
        if found:
            yield number, found.group(1), code


def _defaults(path):
    """Parameter defaults of the .subckt and .param lines, by name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith((".subckt", ".param")):
            values.update((name, float(value)) for name, value in DEFAULT.findall(line))
    return values


def device_area(path):
    """Sum of w times l over the kit devices of a schematic, in um2, at the parameter defaults."""
    total = 0.0
    count = 0
    defaults = None
    for number, model, code in _instances(path, KIT_DEVICE):
        sizes = dict(SIZE.findall(code))
        if set(sizes) != {"w", "l"}:
            raise MeasurementError(f"{path}:{number}: {model} without w and l")
        product = 1.0
        for text in sizes.values():
            if text.startswith("{"):
                defaults = _defaults(path) if defaults is None else defaults
                if text[1:-1] not in defaults:
                    raise MeasurementError(f"{path}:{number}: no default for {text}")
                product *= defaults[text[1:-1]]
            else:
                product *= float(text)
        total += product
        count += 1
    if not count:
        raise MeasurementError(f"{path}: no kit device")
    return total


def liberty_areas(path, names):
    """Area of each named standard cell from a Liberty file."""
    text = Path(path).read_text()
    areas = {}
    headers = [(found.start(), found.group(1)) for found in re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)', text)]
    for name in names:
        starts = [index for index, (_, cell) in enumerate(headers) if cell == name]
        if len(starts) != 1:
            raise MeasurementError(f"{path}: {len(starts)} cells named {name}")
        index = starts[0]
        end = headers[index + 1][0] if index + 1 < len(headers) else len(text)
        found = re.search(r"\barea\s*:\s*([0-9.]+)", text[headers[index][0]:end])
        if not found:
            raise MeasurementError(f"{path}: no area for {name}")
        areas[name] = float(found.group(1))
    return areas


def cell_area(netlist, liberty):
    """Sum of the Liberty areas of the standard cells in a cell netlist, in um2."""
    cells = [name for _, name, _ in _instances(netlist, CELL)]
    if not cells:
        raise MeasurementError(f"{netlist}: no standard cell")
    areas = liberty_areas(liberty, set(cells))
    return sum(areas[name] for name in cells)


def estimates(cells_folder, drawn_area, ctrl_netlist, liberty):
    """Rows of (block, device or cell area, estimated area) and the scale taken from the drawn core."""
    if drawn_area <= 0:
        raise MeasurementError("the drawn area must be positive")
    folder = Path(cells_folder)
    drawn_devices = device_area(folder / f"{DRAWN}.spice")
    scale = drawn_area / drawn_devices
    rows = [(DRAWN, drawn_devices, drawn_area)]
    for block in BLOCKS:
        devices = device_area(folder / f"{block}.spice")
        rows.append((block, devices, devices * scale))
    cells = cell_area(ctrl_netlist, liberty)
    rows.append(("malsen_ctrl", cells, cells))
    return rows, scale


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m malsen.area REPORT_JSON", file=sys.stderr)
        return 2
    liberty = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    try:
        report = Path(argv[1])
        if not report.is_file():
            raise MeasurementError(f"{report}: no such file")
        figures = json.loads(report.read_text()).get("figures", {})
        if f"{DRAWN}.area_um2" not in figures:
            raise MeasurementError(f"{report}: no {DRAWN}.area_um2")
        if not liberty.is_file():
            raise MeasurementError(f"{liberty}: no such file")
        rows, scale = estimates("cells", float(figures[f"{DRAWN}.area_um2"]), "rtl/malsen_ctrl.spice", liberty)
    except (MeasurementError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"scale  {scale:.3f}")
    print("block        devices_um2  area_um2")
    for block, devices, area in rows:
        print(f"{block:<12} {devices:<12.1f} {area:.0f}")
    print(f"total        {sum(row[1] for row in rows):<12.1f} {sum(row[2] for row in rows):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
