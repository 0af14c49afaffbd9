import math

import pytest

from longem import kit, predict, spec
from longem.params import ParamError

LIMITS = "signoff/cmbias.limits.toml"


def point(corner, temp):
    return predict.Point(kit.Corner(corner, "tt", None, None, 1.2), temp)


SLOW_COLD = point("slow", -40)
TYPICAL = point("tt", 27)
FAST_HOT = point("fast", 125)

INSIDE = {"iout_ua": 2.0, "iout_powerup_ua": 2.0, "isupply_ua": 20.0, "isupply_powerup_ua": 20.0,
          "pm_deg": 90.0}

# TWO CORNERS AND ONE ROW
SMALL = """
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "slow"
process = "ss"

[[spec]]
{row}
"""
ROW = 'name = "iout"\nfigure = "dc.iout_ua"\nmin = 1\nunit = "uA"'
NO_ROW = "no [[spec]] row without samples has figure 'dc.iout_ua'"


def write(folder, text):
    path = folder / "cmbias.limits.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def marking(request):
    return spec.load(request.config.rootpath / LIMITS).marking(predict.MARKED)


def marked(marking, found, **figures):
    """Misses of hand figures, with the figures that are not given held well inside."""
    values = {**INSIDE, **figures}
    return spec.mark(marking, {name: value if isinstance(value, list) else [value] * len(found)
                               for name, value in values.items()}, found)


# ROWS OF THE COMMITTED SPECIFICATION
def test_committed_rows(marking):
    rows = {name: [(row.name, row.minimum, row.maximum, row.unit) for row in found]
            for name, found in marking.items()}
    assert rows == {"iout_ua": [("iout", 1.0, None, "uA")],
                    "iout_powerup_ua": [("iout", 1.0, None, "uA")],
                    "isupply_ua": [("supply", None, 50.0, "uA")],
                    "isupply_powerup_ua": [("supply", None, 50.0, "uA")],
                    "pm_deg": [("pm", 45.0, None, "deg")]}


@pytest.mark.parametrize("figure, past, inside, row", [
    ("iout_ua", 0.999, 1.0, "iout"),
    ("iout_powerup_ua", 0.999, 1.0, "iout"),
    ("isupply_ua", 50.001, 50.0, "supply"),
    ("isupply_powerup_ua", 50.001, 50.0, "supply"),
    ("pm_deg", 44.99, 45.0, "pm"),
])
def test_just_past_and_at_the_limit(marking, figure, past, inside, row):
    misses = marked(marking, [SLOW_COLD], **{figure: past})
    assert [(miss.row, miss.figure) for miss in misses] == [(row, figure)]
    assert marked(marking, [SLOW_COLD], **{figure: inside}) == []


def test_mark_text_and_summary(marking):
    misses = marked(marking, [SLOW_COLD, FAST_HOT], iout_ua=[0.83, 2.0], pm_deg=[90.0, 44.0])
    assert spec.note(misses, "iout_ua", 0) == "  # miss: iout needs at least 1 uA"
    assert spec.note(misses, "iout_ua", 1) == ""
    assert spec.note(misses, "pm_deg", 1) == "  # miss: pm needs at least 45 deg"
    assert spec.summary(misses) == ("# misses: iout (iout_ua) at slow -40 C, "
                                    "pm (pm_deg) at fast 125 C")
    assert spec.summary([]) == "# no misses"


@pytest.mark.parametrize("values, missed", [([0.5, 2.0], 0), ([2.0, 0.5], 1)])
def test_each_point_on_its_own(marking, values, missed):
    misses = marked(marking, [SLOW_COLD, TYPICAL], iout_ua=values)
    assert [miss.number for miss in misses] == [missed]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "1.5"])
def test_garbled_figure_misses(marking, value):
    misses = marked(marking, [TYPICAL], iout_ua=[value])
    assert [miss.row for miss in misses] == ["iout"]


def test_absent_figure_misses(marking):
    figures = {name: [value] for name, value in INSIDE.items() if name != "isupply_ua"}
    misses = spec.mark(marking, figures, [TYPICAL])
    assert [(miss.row, miss.figure) for miss in misses] == [("supply", "isupply_ua")]


# WHERE A ROW APPLIES
def test_row_outside_its_corners_and_temperatures(tmp_path):
    row = ROW + '\ncorners = ["tt"]\nat = {temp = [27, 125]}'
    marking = spec.load(write(tmp_path, SMALL.format(row=row))).marking({"iout_ua": "dc.iout_ua"})
    found = [point("tt", 27), point("slow", 27), point("tt", -40), point("tt", 125)]
    misses = spec.mark(marking, {"iout_ua": [0.5] * 4}, found)
    assert [miss.point for miss in misses] == [found[0], found[3]]


def test_rows_with_samples_are_not_marked(marking):
    names = [row.name for rows in marking.values() for row in rows]
    assert "iout_mc" not in names and "supply_mc" not in names and "pm_mc" not in names


# POWER-UP STATE
@pytest.mark.parametrize("state, missed", [("intended", False), ("other", True),
                                           ("", True), (None, True)])
def test_powerup_state(marking, state, missed):
    figures = {**{name: [value] for name, value in INSIDE.items()}, "powerup": [state]}
    misses = spec.mark(marking, figures, [TYPICAL], powerup=True)
    assert [(miss.row, miss.figure) for miss in misses] == ([("powerup", "powerup")] if missed
                                                            else [])


def test_absent_powerup_state_misses(marking):
    figures = {name: [value] for name, value in INSIDE.items()}
    assert len(spec.mark(marking, figures, [TYPICAL], powerup=True)) == 1


def test_power_up_figures_take_the_same_rows(root):
    marked_too = {**predict.MARKED, "iout_powerup_ua": "dc.iout_ua",
                  "isupply_powerup_ua": "dc.isupply_ua"}
    marking = spec.load(root / LIMITS).marking(marked_too)
    figures = {"iout_ua": [2.0], "isupply_ua": [20.0], "pm_deg": [90.0],
               "iout_powerup_ua": [0.999], "isupply_powerup_ua": [50.0]}
    misses = spec.mark(marking, figures, [SLOW_COLD])
    assert [(miss.row, miss.figure) for miss in misses] == [("iout", "iout_powerup_ua")]


# REFUSALS
@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 'iout'", "not readable as TOML"),
    ("kit = 'sky130'", "no [[spec]] rows"),
    (SMALL.format(row='name = "iout"\nfigure = "dc.iout_ua"\nunit = "uA"'),
     "row iout: neither 'min' nor 'max' is given"),
    (SMALL.format(row='name = "iout"\nmin = 1'), "row iout: 'figure' is missing"),
    (SMALL.format(row='figure = "dc.iout_ua"\nmin = 1'), "row 1: 'name' is missing"),
    (SMALL.format(row=ROW.replace("min = 1", 'min = "1"')), "row iout: 'min' must be a number"),
    (SMALL.format(row=ROW.replace("min = 1", "min = true")), "row iout: 'min' must be a number"),
    (SMALL.format(row=ROW.replace("min = 1", "min = nan")), "row iout: 'min' must be a number"),
    (SMALL.format(row=ROW.replace("min = 1", 'max = "50"')), "row iout: 'max' must be a number"),
    (SMALL.format(row=ROW + "\nmax = 0.5"), "row iout: 'min' 1 is above 'max' 0.5"),
    (SMALL.format(row=ROW + '\nat = {temp = ["hot"]}'), "row iout: 'at.temp' must list"),
    (SMALL.format(row=ROW + '\ncorners = ["typical"]'), "corner 'typical' is not a [[corner]]"),
    (SMALL.format(row=ROW + "\nsamples = 0"), "row iout: 'samples' must be a whole number"),
    (SMALL.format(row=ROW + '\n\n[[spec]]\n' + ROW), "two rows are named iout"),
])
def test_refuses_garbled_file(tmp_path, text, message):
    with pytest.raises(ParamError) as refused:
        spec.load(write(tmp_path, text))
    assert message in str(refused.value)
    assert "cmbias.limits.toml" in str(refused.value)


def test_refuses_missing_file(tmp_path):
    with pytest.raises(ParamError) as refused:
        spec.load(tmp_path / "cmbias.limits.toml")
    assert "no such limits file" in str(refused.value)


@pytest.mark.parametrize("row, message", [
    (ROW.replace("dc.iout_ua", "dc.iout_ma"), NO_ROW),
    (ROW + "\nsamples = 30", NO_ROW),
    (ROW + '\nat = {temp = [27], tramp = ["1u"]}', "row iout: the prediction has no at.tramp"),
])
def test_refuses_row_that_predict_cannot_mark(tmp_path, row, message):
    limits = spec.load(write(tmp_path, SMALL.format(row=row)))
    with pytest.raises(spec.SpecError) as refused:
        limits.marking({"iout_ua": "dc.iout_ua"})
    assert message in str(refused.value)
