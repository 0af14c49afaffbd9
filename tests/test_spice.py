import pytest

from longem import spice

DIVIDER = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"


def deck(*lines, control=("op", "print v(b)")):
    return "\n".join([DIVIDER, *lines, ".control", *control, ".endc", ".end", ""])


def test_clean_run(tmp_path):
    output = spice.run(tmp_path, deck(), ["set num_threads=1"])
    assert "v(b) = 5.000000e-01" in output
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (tmp_path / spice.LOG).read_text() == output


@pytest.mark.parametrize("extra, control, message", [
    ((), ("op", "alter @r9[resistance] = 2k"), "no such device"),
    (("r3 b",), ("op",), "is not a valid resistor instance line, ignored"),
    (("c3 b 0",), ("op",), "is not a valid capacitor instance line, ignored"),
    (("x1 a b nosuch",), ("op",), "unknown subckt"),
], ids=["alter", "resistor", "capacitor", "subckt"])
def test_refused(tmp_path, extra, control, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(tmp_path, deck(*extra, control=control))


@pytest.mark.parametrize("text, line", [
    ("Circuit: * divider\n\nError: no such device r9\n", "Error: no such device r9"),
    ("\n  error: vector v(q) not found\n\n", "error: vector v(q) not found"),
    ("Warning: 'c3 b 0' is not a valid capacitor instance line, ignored!\n",
     "Warning: 'c3 b 0' is not a valid capacitor instance line, ignored!"),
    ("Warning: Eta0 = -0.000106407 is negative.\nNo errors here\n", None),
], ids=["after-blank", "indented", "dropped", "model-warning"])
def test_error_line(text, line):
    found = spice.ERROR.search(text)
    assert (found[0].strip() if found else None) == line
