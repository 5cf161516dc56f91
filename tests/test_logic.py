import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_icarus(bench, tmp_path):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/cal_ctrl.sv"),
                    str(ROOT / "tests/logic" / bench)], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return run.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(found) == 1, f"{name} missing from the bench output:\n{text}"
    return int(found[0])


def test_sign_decoder_leading_and_lagging(tmp_path):
    out = run_icarus("sign_decoder_tb.sv", tmp_path)
    assert "lead then lag" in out and "lag then lead" in out
    assert figure(out, "sign_decoder_failures") == 0, out


def test_sign_decoder_splits_every_vote(tmp_path):
    out = run_icarus("sign_decoder_tb.sv", tmp_path)
    for window in ["first", "second"]:
        for split in ["2 to 2", "3 to 1", "1 to 3"]:
            assert re.search(rf"^pass {window} vote {split}, ", out, re.M), out
        assert re.search(rf"^pass {window} vote 2 to 2 with the dropped pair wrong", out, re.M), out


def test_no_unknown_register_after_reset(tmp_path):
    out = run_icarus("reset_tb.sv", tmp_path)
    assert figure(out, "reset_unknowns") == 0, out
    assert figure(out, "samples") > 300
    assert re.search(r"^checked: count sync kept trial votes ", out, re.M)
