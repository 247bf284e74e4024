import pytest

from tenon_sizer.layout.magic import Cell, LayoutError, Rect
from tenon_sizer.layout.router import (LAYERS, PAD, PITCH, SPACE, WIDE, Router, Terminal,
                                       clockwise_ports, ordered_steps)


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


# PAIRS

def routed_pair(*walls):
    """a runs 16.2 um straight on one row, b 25.2 um with a bend."""
    router = router_with(Terminal("a", "met3", 1.8, 9.0), Terminal("a", "met3", 18.0, 9.0),
                         Terminal("b", "met3", 1.8, 12.6), Terminal("b", "met3", 18.0, 21.6))
    for wall in walls:
        router.block_area(wall)
    router.pair("a", "b")
    router.route("a")
    router.route("b")
    return router


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_a_pair_is_matched_within_two_percent(first, second):
    router = routed_pair()
    assert router.length("a") == pytest.approx(16.2)
    assert router.length("b") == pytest.approx(25.2)
    lengths = router.match(first, second)
    assert abs(lengths[0] - lengths[1]) <= 0.02 * max(lengths)
    assert router.length("b") == pytest.approx(25.2)
    assert router.length("a") == pytest.approx(25.2)


def test_a_matched_pair_keeps_its_spacing():
    router = routed_pair()
    router.match("a", "b")
    found = shapes(router)
    for index, (net, layer, rect) in enumerate(found):
        for other_net, other_layer, other in found[index + 1:]:
            if net != other_net and layer == other_layer:
                assert not rect.grown(SPACE - 1e-6).overlaps(other), (rect, other)


def test_a_detour_keeps_the_net_in_one_piece():
    router = routed_pair()
    router.match("a", "b")
    path = max(router.routes["a"].paths, key=len)
    for first, second in zip(path, path[1:]):
        steps = abs(first[1] - second[1]) + abs(first[2] - second[2])
        assert (first[0] == second[0] and steps == 1) or (first[0] != second[0] and steps == 0)


def test_a_pair_with_no_room_for_a_detour_is_refused():
    # walls on both layers one row above and below a's row
    router = routed_pair(Rect(0.0, 9.6, 30.0, 9.7), Rect(0.0, 8.3, 30.0, 8.4))
    with pytest.raises(LayoutError, match="pair a/b cannot be matched: 16.2 against 25.2 um"):
        router.match("a", "b")


def test_an_odd_step_between_short_nets_is_refused():
    router = router_with(Terminal("a", "met3", 1.8, 9.0), Terminal("a", "met3", 3.6, 9.0),
                         Terminal("b", "met3", 1.8, 18.0), Terminal("b", "met3", 4.5, 18.0))
    router.route("a")
    router.route("b")
    with pytest.raises(LayoutError, match="more than 2% apart"):
        router.match("b", "a")


def test_a_pair_must_be_routed_first():
    router = router_with(Terminal("a", "met3", 1.8, 9.0), Terminal("a", "met3", 3.6, 9.0))
    router.route("a")
    with pytest.raises(LayoutError, match="b is not routed"):
        router.match("a", "b")


def test_other_nets_keep_off_the_tracks_beside_a_pair():
    router = router_with(Terminal("a", "met3", 1.8, 9.0), Terminal("a", "met3", 18.0, 9.0),
                         Terminal("c", "met3", 1.8, 9.9), Terminal("c", "met3", 18.0, 9.9))
    router.pair("a", "b")
    router.route("a")
    router.route("c")
    row = router.nearest(1.8, 9.0)[1]
    rows = {j for layer, i, j in router.routes["c"].paths[0] if layer == 0 and 3 < i < 18}
    assert rows == {row + 2}


# EDGE PORTS

def test_ports_reach_the_edges_in_clockwise_order():
    router = router_with(Terminal("p", "met3", 9.0, 20.7), Terminal("q", "met3", 9.0, 6.3),
                         Terminal("r", "met3", 20.7, 15.3), Terminal("s", "met3", 12.6, 9.0),
                         Terminal("t", "met3", 18.0, 9.0))
    router.add_ports((("left", ("p", "q")), ("top", ()), ("right", ("r",)), ("bottom", ("s", "t"))))
    for net in "pqrst":
        router.route(net)
    labels = [(net, *reversed(router.port_label(net))) for net in "tsrqp"]
    assert clockwise_ports(labels, router.area) == list("pqrst")
    for net, layer, rect in labels:
        assert layer == ("met3" if net in "pqr" else "met4")
        assert any(painted == layer and painted_rect.touches(rect)
                   for painted_net, painted, painted_rect in router.shapes if painted_net == net)


def test_a_port_goes_beside_its_net():
    router = router_with(Terminal("r", "met3", 20.7, 15.3))
    router.add_ports((("right", ("r",)),))
    side, layer, stub = router.ports["r"]
    assert (side, layer) == ("right", "met3")
    assert stub.center[1] == pytest.approx(15.3)
    assert stub.x1 == pytest.approx(router.area.x1)


def test_ports_in_the_wrong_order_are_pushed_apart():
    # p wants to sit above q, but the left edge is read upward
    router = router_with(Terminal("p", "met3", 9.0, 20.7), Terminal("q", "met3", 9.0, 6.3))
    router.add_ports((("left", ("q", "p")),))
    assert router.ports["q"][2].y0 < router.ports["p"][2].y0


def test_ordered_steps():
    assert ordered_steps([5, 3, 10], 1, 3, 20) == [2, 5, 10]
    assert ordered_steps([5, 3, 10], -1, 3, 20) == [9, 6, 3]
    assert ordered_steps([18, 19, 19], 1, 3, 20) == [13, 16, 19]


def test_too_many_ports_for_an_edge_fail():
    router = router_with(area=Rect(0, 0, 6, 6))
    with pytest.raises(LayoutError, match="do not fit on the left edge"):
        router.add_ports((("left", ("a", "b", "c", "d")),))


def test_a_port_off_the_edge_fails():
    router = router_with(Terminal("p", "met3", 9.0, 20.7))
    with pytest.raises(LayoutError, match="off the left edge"):
        router.add_edge_terminal("p", "left", router.rows)
    router.add_ports((("left", ("p",)),))
    rect, layer = router.port_label("p")
    assert clockwise_ports([("p", layer, rect)], router.area) == ["p"]
    with pytest.raises(LayoutError, match="does not reach the edge"):
        clockwise_ports([("p", layer, rect.moved(PITCH, 0))], router.area)
    with pytest.raises(LayoutError, match="not on met3 or met4"):
        clockwise_ports([("p", "met2", rect)], router.area)


def test_an_unplaced_port_has_no_label():
    with pytest.raises(LayoutError, match="not brought to an edge"):
        router_with().port_label("p")


def test_the_grid_stays_inside_the_area():
    router = Router(Rect(0.1, 0.1, 10.0, 10.0))
    first = router.point(0, 0)
    last = router.point(router.columns - 1, router.rows - 1)
    assert first[0] - PAD / 2 >= 0.1 and first[1] - PAD / 2 >= 0.1
    assert last[0] + PAD / 2 <= 10.0 and last[1] + PAD / 2 <= 10.0
