# ---------------------------------------------------------------------------
# test_models.py   xhigh_po copy with the card's temperature law
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from hoatzin.models import xhigh_po

SHEET     = 2000.0                      # ohms per square, typical rs
TC1       = -1.47e-3 - 5e-7 * SHEET     # the card's values at rs = 2000
TC2       = 2.7e-6
TNOM      = 25.0
TEMPS     = (0, 27, 50)
LAW_SHARE = 1e-3
KIT_SHARE = 1e-4

DECK = """* xhigh_po_0p35 over temperature
{include}.lib {models} tt
vin r0 0 1
xr r0 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50
.control
set num_threads=1
foreach celsius {temps}
  option temp=$celsius
  op
  let ohms = -1/i(vin)
  echo celsius $celsius
  print ohms
end
.endc
.end
"""

ALTERED = {
    "tc1 dropped":   ("body",    "resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} ", "resbody r "),
    "body twice":    ("body",    "\n.ends sky130_fd_pr__res_xhigh_po\n",
                                 "\n.ends sky130_fd_pr__res_xhigh_po\n"
                                 ".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1\n"
                                 ".ends sky130_fd_pr__res_xhigh_po\n"),
    "rbody renamed": ("body",    "\nrbody t1 t2 resbody", "\nrmain t1 t2 resbody"),
    "x0 dropped":    ("wrapper", "\nx0 r0 r1 sub sky130_fd_pr__res_xhigh_po ", "\n* x0 "),
    "sheet dropped": ("sheet",   "\n.param sw_sky130_fd_pr__res_xhigh_po_rs", "\n* rs"),
}


def sweep(folder, models, include=""):
    """Resistance by temperature from one ngspice run, and its log."""
    folder.mkdir()
    (folder / "sweep.sp").write_text(DECK.format(include=include, models=models,
                                                 temps=" ".join(map(str, TEMPS))))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.txt").write_text(log)
    assert done.returncode == 0, log

    found = {int(celsius): float(ohms)
             for celsius, ohms in re.findall(r"(?m)^celsius (\S+)\s*\nohms = (\S+)\s*$", done.stdout)}
    assert sorted(found) == sorted(TEMPS), log
    return found, log


def kit_subcircuit(name):
    folder = xhigh_po.combined("sky130A")
    text = (folder / xhigh_po.FILES["body"]).read_text()
    return re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text)[0]


@pytest.fixture
def fake_root(tmp_path):
    """A PDK root holding copies of the three kit files the generator reads."""
    real = xhigh_po.combined("sky130A")
    root = tmp_path / "pdk"
    folder = root / "sky130A" / "libs.tech" / "combined"
    for name in xhigh_po.FILES.values():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(real / name, folder / name)
    return root


def alter(root, key, old, new):
    path = xhigh_po.combined("sky130A", root) / xhigh_po.FILES[key]
    text = path.read_text()
    assert old in text, f"{path} has no {old!r}"
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------------------
# Against ngspice
# ---------------------------------------------------------------------------


def test_copy_follows_the_card_law(simulator, tmp_path):
    found = xhigh_po.law()
    assert (found.tc1, found.tc2, found.tnom) == pytest.approx((TC1, TC2, TNOM))

    kit, _ = sweep(tmp_path / "kit", simulator)
    copy_path = xhigh_po.write(tmp_path / "xhigh_po_tc.spice")
    copy, log = sweep(tmp_path / "copy", simulator, include=f".include {copy_path}\n")

    print(f"R_kit at 27 C: {kit[27]:.7g} ohm")
    for celsius in TEMPS:
        print(f"copy at {celsius:2d} C: {copy[celsius]:.7g} ohm")

    assert abs(kit[50] / kit[0] - 1) < KIT_SHARE
    assert not re.findall(r"(?im)^.*(?:mismatch|error).*$", log)
    for celsius in TEMPS:
        step = celsius - TNOM
        expected = kit[27] * (1 + TC1 * step + TC2 * step * step)
        assert copy[celsius] == pytest.approx(expected, rel=LAW_SHARE), celsius


# ---------------------------------------------------------------------------
# Failures write nothing
# ---------------------------------------------------------------------------


def test_unknown_kit_writes_nothing(tmp_path):
    out = tmp_path / "xhigh_po_tc.spice"
    with pytest.raises(xhigh_po.ModelError):
        xhigh_po.write(out, kit="nokit")
    assert not out.exists()


def test_missing_kit_files_write_nothing(tmp_path):
    out = tmp_path / "models" / "xhigh_po_tc.spice"
    with pytest.raises(xhigh_po.ModelError):
        xhigh_po.write(out, pdk_root=tmp_path)
    assert not out.exists()


def test_copied_kit_writes(fake_root, tmp_path):
    out = tmp_path / "xhigh_po_tc.spice"
    xhigh_po.write(out, pdk_root=fake_root)
    assert out.is_file()


@pytest.mark.parametrize("case", ALTERED)
def test_kit_of_another_form_writes_nothing(fake_root, tmp_path, case):
    alter(fake_root, *ALTERED[case])
    out = tmp_path / "xhigh_po_tc.spice"
    with pytest.raises(xhigh_po.ModelError):
        xhigh_po.write(out, pdk_root=fake_root)
    assert not out.exists()


@pytest.mark.parametrize("kit, broken", [("nokit", False), ("sky130A", True)])
def test_failure_keeps_an_earlier_file(fake_root, tmp_path, kit, broken):
    if broken:
        alter(fake_root, *ALTERED["tc1 dropped"])
    folder = tmp_path / "out"
    folder.mkdir()
    out = folder / "xhigh_po_tc.spice"
    out.write_text("* earlier copy\n")

    with pytest.raises(xhigh_po.ModelError):
        xhigh_po.write(out, kit=kit, pdk_root=fake_root)
    assert out.read_text() == "* earlier copy\n"
    assert list(folder.iterdir()) == [out]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------


def test_main_writes_the_copy(tmp_path):
    out = tmp_path / "xhigh_po_tc.spice"
    assert xhigh_po.main([str(out)]) == 0
    assert out.is_file()


def test_main_refuses_an_unknown_kit(tmp_path):
    out = tmp_path / "xhigh_po_tc.spice"
    assert xhigh_po.main([str(out), "--kit", "nokit"]) == 1
    assert not out.exists()


# ---------------------------------------------------------------------------
# Expressions
# ---------------------------------------------------------------------------


def test_number_reads_the_card_expression():
    assert xhigh_po.number("-1.47e-3-5e-7*rs", {"rs": SHEET}) == pytest.approx(TC1)
    assert xhigh_po.number("(2.7e-6)/(1+2*2)") == pytest.approx(TC2 / 5)


@pytest.mark.parametrize("text", ["__import__('os')", "os.sep", "abs(-1)", "rs.real", "rs", "2**3"])
def test_number_refuses_anything_but_arithmetic(text):
    with pytest.raises(xhigh_po.ModelError):
        xhigh_po.number(text)


# ---------------------------------------------------------------------------
# Copy text
# ---------------------------------------------------------------------------


def test_copy_text(tmp_path):
    text = xhigh_po.write(tmp_path / "xhigh_po_tc.spice").read_text()
    kit = kit_subcircuit(xhigh_po.BODY)

    assert len(re.findall(rf"(?m)^\.subckt\s+{xhigh_po.COPY}\s", text)) == 1
    assert len(re.findall(rf"(?m)^\.subckt\s+{xhigh_po.WRAPPER}\s", text)) == 1
    assert not re.findall(rf"(?m)^\.subckt\s+{xhigh_po.BODY}\s", text)
    assert re.search(rf"(?m)^x0\s+r0\s+r1\s+sub\s+{xhigh_po.COPY}\s", text)

    for head in ("rend1", "rend2"):
        line = re.compile(rf"(?m)^{head}\s.*$")
        assert line.findall(text) == line.findall(kit) != []

    body = re.search(r"(?m)^rbody\s.*(?:\n\+.*)*", text)[0]
    assert re.search(r"\btc1\s*=", body) and re.search(r"\btc2\s*=", body)
