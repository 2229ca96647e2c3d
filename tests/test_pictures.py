"""The schematics' pictures: xschem's SVG with its styles inline, and a PNG
from a committed schematic."""

import pytest

from iroprim.blocks import pictures
from iroprim.blocks.pictures import PictureError

SVG = """<svg xmlns="http://www.w3.org/2000/svg" width="1000" height="700">
<style type="text/css">
.l0{
  fill: #ffffff;
  stroke: #ffffff;
}
.l4{
  fill: #88dd00;
  stroke-width: 1.1;
}
</style>
<rect class="l0" x="0" y="0" width="1000" height="700"/>
<path class="l4" d="M1 2L3 4"/>
<circle class="l4" cx="1" cy="2" r="1" style="fill:none;" />
<text fill="#cccccc" font-size="8">d</text>
</svg>
"""


def test_classes_become_inline_styles():
    text = pictures.inline_styles(SVG)
    assert "<style" not in text and "class=" not in text
    assert '<rect style="fill: #ffffff; stroke: #ffffff;" x="0"' in text
    assert '<path style="fill: #88dd00; stroke-width: 1.1;" d="M1 2L3 4"/>' in text
    # the element's own style comes after its class's, so it wins
    assert '<circle style="fill: #88dd00; stroke-width: 1.1; fill:none;" cx="1"' in text
    assert '<text fill="#cccccc" font-size="8">d</text>' in text


def test_an_svg_without_a_style_block_fails():
    with pytest.raises(PictureError, match="no <style> block"):
        pictures.inline_styles(SVG.replace("<style", "<nostyle").replace("</style>", "</nostyle>"))


def test_a_style_block_without_a_class_fails():
    with pytest.raises(PictureError, match="defines no class"):
        pictures.inline_styles('<svg><style type="text/css"></style></svg>')


def test_an_undefined_class_fails():
    with pytest.raises(PictureError, match="class 'l9'"):
        pictures.inline_styles(SVG.replace('<path class="l4"', '<path class="l9"'))


def test_a_missing_tool_fails(tmp_path, kit, root):
    with pytest.raises(PictureError, match="not found"):
        pictures.export(root / "xschem" / "lna.sch", tmp_path / "lna.png", kit,
                        xschem="no-such-xschem")
    with pytest.raises(PictureError, match="not found"):
        pictures.export(root / "xschem" / "lna.sch", tmp_path / "lna.png", kit,
                        magick="no-such-magick")


def test_a_missing_schematic_fails(tmp_path, kit):
    with pytest.raises(PictureError, match="no schematic"):
        pictures.export(tmp_path / "none.sch", tmp_path / "none.png", kit)


def test_the_blocks_picture_is_a_png(tmp_path, kit, root):
    png = pictures.export(root / "xschem" / "lna.sch", tmp_path / "lna.png", kit)
    assert png.read_bytes().startswith(pictures.PNG_MAGIC)


@pytest.mark.parametrize("name", pictures.SCHEMATICS)
def test_docs_carry_each_blocks_picture(root, name):
    path = root / "docs" / pictures.picture_name(name)
    assert path.read_bytes().startswith(pictures.PNG_MAGIC)
