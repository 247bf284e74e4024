import pytest

from tenon_sizer import design, netlist
from tenon_sizer.cli import main as cli_main
from tenon_sizer.layout import biquad
from tenon_sizer.layout.magic import LayoutError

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


def test_layout_command_builds_the_biquad_with_its_cells(tmp_path):
    assert cli_main(["layout", "biquad", "--root", str(tmp_path)]) == 0
    labels, references = gds_names(tmp_path / "gds" / "biquad.gds")
    assert {"transconductor", "transconductor_q", "cmfb", "bias_generator"} <= references
    assert set(biquad.PORTS) <= labels["biquad"]
