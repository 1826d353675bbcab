import re

from conftest import apply_patch, run


def test_clean_sequencer_passes(project_copy):
    result = run(["bash", "tb/run_logic.sh"], project_copy)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_wrong_load_code_is_counted(project_copy):
    apply_patch(project_copy, "tests/cases/seq_wrong_load_code.patch")
    result = run(["bash", "tb/run_logic.sh"], project_copy)
    assert result.returncode == 0, result.stderr
    failures = int(re.search(r"^failures = (\d+)$", result.stdout, re.M).group(1))
    assert failures > 0


def test_garbled_rtl_fails(project_copy):
    rtl = project_copy / "rtl" / "weldo_seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul", 1))
    result = run(["bash", "tb/run_logic.sh"], project_copy)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_missing_tb_fails(project_copy):
    (project_copy / "tb" / "weldo_seq_tb.sv").unlink()
    result = run(["bash", "tb/run_logic.sh"], project_copy)
    assert result.returncode != 0
