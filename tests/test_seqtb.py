# ----------------------------------------------------------------------------
# test_seqtb.py -- figures of the sequencer bench and reset test
# ----------------------------------------------------------------------------

import subprocess

import pytest

from keiva import seqtb

LOG = """\
FAIL  RDY before START               cycle   238  step 3: TEN,TSGN = 11, pattern 10
15829 checks, 2 failed
failures = 2
seqtb.sv:131: $finish called at 428300000 (1ps)
"""


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def test_known_answer():
    assert seqtb.read_figure(LOG, "failures") == 2
    assert seqtb.read_figure("UNKNOWN  DONE   = x\nunknown_outputs = 1\n", "unknown_outputs") == 1
    assert seqtb.read_figure("  failures =   0  \n", "failures") == 0


def test_missing_line():
    with pytest.raises(seqtb.BenchError):
        seqtb.read_figure(LOG.replace("failures = 2\n", ""), "failures")
    with pytest.raises(seqtb.BenchError):
        seqtb.read_figure("", "unknown_outputs")


@pytest.mark.parametrize("line", ["failures =", "failures = x", "failures = -1", "failures = 1.5",
                                  "failures = 0 2", "failures = 3e0", "failures == 0"])
def test_garbled_line(line):
    with pytest.raises(seqtb.BenchError):
        seqtb.read_figure(f"15829 checks, 0 failed\n{line}\n", "failures")


def test_repeated_line():
    with pytest.raises(seqtb.BenchError):
        seqtb.read_figure("failures = 0\nfailures = 4\n", "failures")


def test_other_names_ignored():
    text = "seqtb_failures = 7\nfailures_total = 9\noutputs = 3\nunknown_outputs = 0\n"
    assert seqtb.read_figure(text, "unknown_outputs") == 0
    with pytest.raises(seqtb.BenchError):
        seqtb.read_figure(text, "failures")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def rtl_with(tmp_path, old, new):
    text = seqtb.RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "keiva_selftest.sv"
    path.write_text(text.replace(old, new))
    return path


def test_clean_sequencer(tmp_path, capsys):
    assert seqtb.main(["--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n") == ["failures = 0", "unknown_outputs = 0", ""]


def test_done_without_reset(tmp_path, capsys):
    rtl = rtl_with(tmp_path, "      DONE   <= 1'b0;\n", "")
    assert seqtb.main(["--rtl", str(rtl), "--folder", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    assert "unknown_outputs = 1\n" in out
    assert "failures = 0\n" not in out


def test_sign_order_fault(tmp_path, capsys):
    patch = seqtb.ROOT / "tests" / "faults" / "selftest_sign_order.patch"
    rtl = tmp_path / "rtl" / "keiva_selftest.sv"
    rtl.parent.mkdir()
    rtl.write_text(seqtb.RTL.read_text())
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    assert seqtb.main(["--rtl", str(rtl), "--folder", str(tmp_path / "run")]) == 0
    failures = seqtb.read_figure(capsys.readouterr().out, "failures")
    assert failures > 0


def test_failing_compile(tmp_path, capsys):
    rtl = rtl_with(tmp_path, "endmodule", "endmodul")
    assert seqtb.main(["--rtl", str(rtl), "--folder", str(tmp_path / "run")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog failed" in captured.err


def test_missing_source(tmp_path, capsys):
    assert seqtb.main(["--rtl", str(tmp_path / "absent.sv"), "--folder", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_failing_simulation(tmp_path, capsys):
    rtl = rtl_with(tmp_path, "endmodule", "  initial $fatal(1, \"stopped\");\n\nendmodule")
    assert seqtb.main(["--rtl", str(rtl), "--folder", str(tmp_path / "run")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "vvp failed" in captured.err
