import pytest

from hullguard.layout.template import DEFAULT, Template, TemplateError


def copy_with(tmp_path, old, new):
    text = DEFAULT.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sg13g2_template.toml"
    path.write_text(text.replace(old, new))
    return path


def test_nmos_width_from_committed_table():
    template = Template()
    assert template.rule["NW.d"] == 310
    assert template.nmos_max_w == 850


def test_wider_nwell_space_lowers_nmos_width(tmp_path):
    template = Template(copy_with(tmp_path, '"NW.d" = 0.31\n', '"NW.d" = 0.36\n'))
    assert template.nmos_max_w == 800


def test_pselect_space_still_bounds_nmos_width(tmp_path):
    template = Template(copy_with(tmp_path, '"NW.d" = 0.31\n', '"NW.d" = 0.2\n'))
    assert template.nmos_max_w == 870


def test_table_without_nwell_space(tmp_path):
    path = copy_with(tmp_path, '"NW.d" = 0.31\n', "")
    with pytest.raises(TemplateError, match="NW.d"):
        Template(path)
