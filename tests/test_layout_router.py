import pytest

from tenon_sizer.layout.magic import Cell, LayoutError, Rect
from tenon_sizer.layout.router import LAYERS, PAD, PITCH, SPACE, WIDE, Router, Terminal


def router_with(*terminals, area=Rect(0, 0, 30, 30)):
    router = Router(area)
    for terminal in terminals:
        router.add_terminal(terminal)
    return router


def shapes(router):
    """(net, layer, rect) of every jog, wire and via pad the router would paint."""
    found = list(router.shapes)
    for net, route in router.routes.items():
        for path in route.paths:
            for first, second in zip(path, path[1:]):
                xa, ya = router.point(first[1], first[2])
                xb, yb = router.point(second[1], second[2])
                if first[0] != second[0]:
                    found += [(net, layer, Rect.centered(xa, ya, PAD, PAD)) for layer in LAYERS]
                else:
                    found.append((net, LAYERS[first[0]], Rect(min(xa, xb), min(ya, yb),
                                                              max(xa, xb), max(ya, yb)).grown(WIDE / 2)))
    return found


def test_two_points_on_one_row_join_straight_in_met3():
    router = router_with(Terminal("a", "met3", 1.8, 9.0), Terminal("a", "met3", 18.0, 9.0))
    router.route("a")
    assert router.length("a") == pytest.approx(18.0 - 1.8)
    assert {layer for _, layer, _ in shapes(router)} == {"met3"}


def test_a_blocked_area_is_routed_round():
    router = router_with(Terminal("a", "met3", 1.8, 9.0), Terminal("a", "met3", 18.0, 9.0))
    wall = Rect(8.0, 3.0, 12.0, 15.0)
    router.block_area(wall)
    router.route("a")
    assert router.length("a") > 18.0 - 1.8
    for _, _, rect in shapes(router):
        assert not rect.grown(SPACE - 1e-6).overlaps(wall)


def test_two_nets_keep_their_spacing():
    router = router_with(Terminal("a", "met3", 1.8, 9.0), Terminal("a", "met3", 18.0, 9.0),
                         Terminal("b", "met3", 9.0, 1.8), Terminal("b", "met3", 9.0, 18.0))
    router.route("a")
    router.route("b")
    found = shapes(router)
    for index, (net, layer, rect) in enumerate(found):
        for other_net, other_layer, other in found[index + 1:]:
            if net != other_net and layer == other_layer:
                assert not rect.grown(SPACE - 1e-6).overlaps(other), (rect, other)


def test_a_terminal_crowded_by_another_net_fails():
    router = router_with(Terminal("a", "met3", 9.0, 9.0))
    with pytest.raises(LayoutError, match="crowded"):
        router.add_terminal(Terminal("b", "met3", 9.0 + PITCH / 2, 9.0))


def test_a_walled_in_terminal_fails():
    router = router_with(Terminal("a", "met3", 9.0, 9.0), Terminal("a", "met3", 25.2, 25.2))
    for layer in LAYERS:
        for rect in (Rect(6.0, 6.0, 12.0, 6.5), Rect(6.0, 11.5, 12.0, 12.0),
                     Rect(6.0, 6.0, 6.5, 12.0), Rect(11.5, 6.0, 12.0, 12.0)):
            router.block(layer, rect)
    with pytest.raises(LayoutError, match="no route for a"):
        router.route("a")


def test_one_terminal_is_nothing_to_route():
    with pytest.raises(LayoutError, match="1 terminal"):
        router_with(Terminal("a", "met3", 9.0, 9.0)).route("a")


def test_a_terminal_outside_the_area_fails():
    with pytest.raises(LayoutError, match="outside the routing area"):
        router_with(Terminal("a", "met3", 99.0, 9.0))


def test_drawn_routes_go_into_the_cell():
    router = router_with(Terminal("a", "met3", 1.8, 9.0), Terminal("a", "met4", 9.0, 18.0))
    router.route("a")
    cell = Cell("routes")
    router.draw(cell)
    layers = {layer for layer, _ in cell.painted}
    assert {"met3", "met4"} <= layers
    assert any("paint via3" in line for line in cell.script().splitlines())
