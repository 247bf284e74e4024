import pytest

from tenon_sizer import design, netlist
from tenon_sizer.cli import main as cli_main
from tenon_sizer.layout import biquad
from tenon_sizer.layout.magic import LayoutError, Rect
from tenon_sizer.layout.router import SIDES, clockwise_ports

from test_biquad_netlist import instances
from test_layout_bias_generator import DESIGN
from test_layout_transconductor import gds_names


@pytest.fixture(scope="module")
def sized():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def floorplan(sized):
    plan = biquad.Floorplan(sized)
    plan.draw()
    return plan


def test_instances_follow_the_schematic(sized):
    expected = {name: (nodes, cell) for name, (nodes, cell, _) in
                instances(netlist.render("biquad", sized)).items() if not cell.startswith("sky130")}
    drawn = {instance.name: (list(instance.nets), instance.cell) for instance in biquad.INSTANCES}
    assert drawn == expected


def test_ports_follow_the_schematic_order(sized, floorplan):
    subckt = next(line for line in netlist.render("biquad", sized).splitlines()
                  if line.startswith(".subckt"))
    assert list(floorplan.cell.ports) == subckt.split()[2:]


def test_every_instance_port_has_one_stack_on_its_net(floorplan):
    placed = {(where, port): terminal for where, port, terminal in floorplan.placed}
    for instance in biquad.INSTANCES:
        for port, net in zip(biquad.port_names(instance.cell), instance.nets):
            assert placed[(instance.name, port)].net == net
    assert len([key for key in placed if key[0].startswith("X")]) == sum(
        len(instance.nets) for instance in biquad.INSTANCES)


def test_every_net_with_two_terminals_is_routed(floorplan):
    router = floorplan.router
    for net, nodes in router.terminals.items():
        if len(nodes) > 1:
            route = router.routes[net]
            touched = {node for path in route.paths for node in path}
            assert set(nodes) <= touched | {nodes[0]}, net


def test_arrays_share_a_row_between_gm2_and_gm3(floorplan):
    below, above = floorplan.instance_box("XGM2"), floorplan.instance_box("XGM3")
    boxes = [array.bounds for array in floorplan.arrays.values()]
    column = floorplan.column
    for box in boxes:
        assert below.y1 < box.y0 and box.y1 < above.y0
        assert column.x0 <= box.x0 and box.x1 <= column.x1
    assert not boxes[0].grown(1.0).overlaps(boxes[1])
    assert boxes[0].y0 == boxes[1].y0


def test_arrays_overlap_no_instance(floorplan):
    for array in floorplan.arrays.values():
        for instance in biquad.INSTANCES:
            assert not array.bounds.grown(1.0).overlaps(floorplan.instance_box(instance.name))


def test_instances_do_not_overlap(floorplan):
    boxes = [floorplan.instance_box(instance.name) for instance in biquad.INSTANCES]
    for index, box in enumerate(boxes):
        for other in boxes[index + 1:]:
            assert not box.grown(1.0).overlaps(other)


def test_a_port_with_no_room_for_a_stack_fails(floorplan):
    cell = floorplan.cells["transconductor"]
    assert biquad.access_points(cell, "outp", (0.0, 0.0), [], floorplan.router, 0.0)
    taken = [(x, y, "met1") for x in range(-300, 300) for y in range(-10, 60)]
    with pytest.raises(LayoutError, match="no free place"):
        biquad.access_points(cell, "outp", (0.0, 0.0), taken, floorplan.router, 0.0)


def gds_pins(path):
    """Top cell's bounding box and its met3 and met4 pins as (net, layer, rect), from the GDS."""
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(biquad.CELL)
    layers = {70: "met3", 71: "met4"}
    texts, boxes = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in layers:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and info.datatype == 5:
                texts.append((shape.dtext.string, shape.dtext.x, shape.dtext.y))
            elif shape.is_box() and info.datatype == 16:
                box = shape.dbbox()
                boxes.append((layers[info.layer], Rect(box.left, box.bottom, box.right, box.top)))
    pins = [(net, layer, rect) for net, x, y in texts for layer, rect in boxes
            if rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1]
    bound = top.dbbox()
    return Rect(bound.left, bound.bottom, bound.right, bound.top), pins


def test_layout_command_builds_the_biquad_with_its_cells(tmp_path):
    assert cli_main(["layout", "biquad", "--root", str(tmp_path)]) == 0
    labels, references = gds_names(tmp_path / "gds" / "biquad.gds")
    assert {"transconductor", "transconductor_q", "cmfb", "bias_generator"} <= references
    assert set(biquad.PORTS) <= labels["biquad"]

    box, pins = gds_pins(tmp_path / "gds" / "biquad.gds")
    assert sorted(net for net, _, _ in pins) == sorted(biquad.PORTS)
    assert clockwise_ports(pins, box) == list(biquad.PORTS)


# EDGE PORTS

def test_the_edges_hold_every_port_once_in_table_order():
    assert [side for side, _ in biquad.PORT_EDGES] == list(SIDES)
    assert [net for _, nets in biquad.PORT_EDGES for net in nets] == list(biquad.PORTS)


def test_every_port_label_lies_on_the_boundary(floorplan):
    labels = [label for label in floorplan.cell.labels if label[0] in biquad.PORTS]
    assert sorted(net for net, _, _ in labels) == sorted(biquad.PORTS)
    box = floorplan.boundary()
    assert clockwise_ports(labels, box) == list(biquad.PORTS)
    sides = {net: side for side, nets in biquad.PORT_EDGES for net in nets}
    edges = {"left": lambda rect: rect.x0 == pytest.approx(box.x0),
             "right": lambda rect: rect.x1 == pytest.approx(box.x1),
             "bottom": lambda rect: rect.y0 == pytest.approx(box.y0),
             "top": lambda rect: rect.y1 == pytest.approx(box.y1)}
    for net, layer, rect in labels:
        assert layer in ("met3", "met4")
        assert edges[sides[net]](rect), net


def test_the_boundary_is_the_routing_area_where_ports_are(floorplan):
    box, area = floorplan.boundary(), floorplan.area()
    assert (box.x0, box.x1, box.y0) == pytest.approx((area.x0, area.x1, area.y0))


def test_a_biquad_port_off_the_edge_fails(floorplan):
    labels = [label for label in floorplan.cell.labels if label[0] in biquad.PORTS]
    moved = [(net, layer, rect.moved(0.0, 1.0) if net == "vcm" else rect)
             for net, layer, rect in labels]
    with pytest.raises(LayoutError, match="port vcm .* does not reach the edge"):
        clockwise_ports(moved, floorplan.boundary())


# PAIRS

def test_pairs_are_equal_in_length(floorplan):
    lengths = floorplan.pair_lengths()
    assert set(lengths) == set(biquad.PAIRS)
    for first, second in lengths.values():
        assert abs(first - second) <= 0.02 * max(first, second)
