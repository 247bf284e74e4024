import random

import pytest

db = pytest.importorskip("klayout.db")
lay = pytest.importorskip("klayout.lay")

from tenon_sizer.layout import picture

LIMIT = 300 * 1024  # bytes


def um(value):
    return int(round(value * 1000))


def make_gds(path):
    """Two gates in a tap ring, a met1 to met4 stack and a MiM unit beside them."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample")

    def rect(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    rect((64, 20), -3, -3, 13, 9)
    for x in (0.0, 6.0):
        rect((65, 20), x, 0, x + 4, 2)
        rect((66, 20), x + 1.5, -0.5, x + 2.5, 2.5)
    for x0, y0, x1, y1 in ((-2, -2, 12, -1.7), (-2, 7.7, 12, 8), (-2, -2, -1.7, 8), (11.7, -2, 12, 8)):
        rect((65, 44), x0, y0, x1, y1)
        rect((67, 20), x0, y0, x1, y1)
        rect((68, 20), x0, y0, x1, y1)
    rect((69, 20), 0, 3, 10, 4)
    rect((70, 20), 15, 0, 19, 4)
    rect((89, 44), 15.2, 0.2, 18.8, 3.8)
    rect((71, 20), 15.5, 0.5, 18.5, 3.5)
    top.shapes(layout.layer(68, 5)).insert(db.Text("vss", db.Trans(um(0), um(-1.85))))
    layout.write(str(path))
    return path


def test_picture_is_small_and_not_blank(tmp_path):
    png = tmp_path / "sample.png"
    assert picture.main([str(make_gds(tmp_path / "sample.gds")), str(png), "--width", "600"]) == 0
    assert 0 < png.stat().st_size < LIMIT
    image = lay.PixelBuffer.read_png(str(png))
    assert image.width() == 600
    assert 64 <= image.height() <= 600
    samples = [image.pixel(x, y) & 0xFFFFFF
               for x in range(0, image.width(), 7) for y in range(0, image.height(), 7)]
    background = int(picture.BACKGROUND[1:], 16)
    drawn = sum(1 for colour in samples if colour != background)
    assert len(set(samples)) >= 4
    assert drawn > len(samples) // 20


def test_default_width(tmp_path):
    png = tmp_path / "wide.png"
    picture.render(make_gds(tmp_path / "sample.gds"), png)
    assert lay.PixelBuffer.read_png(str(png)).width() == 1200
    assert png.stat().st_size < LIMIT


def test_missing_gds_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")]) == 1
    assert "no such GDS" in capsys.readouterr().err
    assert not (tmp_path / "absent.png").exists()


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(3).randbytes(4096))
    assert picture.main([str(gds), str(tmp_path / "garbled.png")]) == 1
    assert "picture: FAIL" in capsys.readouterr().err
    assert not (tmp_path / "garbled.png").exists()


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    with pytest.raises(picture.PictureError, match="nothing to draw"):
        picture.render(gds, tmp_path / "empty.png")
