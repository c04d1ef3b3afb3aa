import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import device_fit_report as report  # noqa: E402

GOOD = ROOT / "tests" / "cases" / "device_fit_report" / "good.devices"


class Scratch:
    def __enter__(self):
        self.path = Path(tempfile.mkdtemp(prefix="device_fit_report_"))
        return self.path

    def __exit__(self, *exc):
        shutil.rmtree(self.path)


def variant(folder, old, new):
    text = GOOD.read_text()
    if old not in text:
        raise AssertionError(f"the good file has no '{old}'")
    path = folder / "variant.devices"
    path.write_text(text.replace(old, new, 1))
    return path


class ReadTest(unittest.TestCase):
    def test_good_file(self):
        entry = report.read_devices(GOOD)
        self.assertEqual(entry["cell"], "sky130_fd_sc_hd__dfrtp_1")
        self.assertEqual(entry["corner"], "tt_025C_1v80")
        self.assertTrue(entry["run"].startswith("gipicap devices --cell sky130_fd_sc_hd__dfrtp_1"))
        self.assertEqual([group["side"] for group in entry["groups"]], ["pull_up", "pull_down"])
        self.assertAlmostEqual(entry["seeds"]["Q"]["rise_r_ds"], float(entry["groups"][0]["r_ds"]))
        self.assertAlmostEqual(entry["seeds"]["Q"]["fall_r_ds"], float(entry["groups"][1]["r_ds"]))

    def test_failed_group_is_reported_without_a_seed(self):
        with Scratch() as folder:
            text = GOOD.read_text()
            start = text.index("      k : ", text.index('group ("pull_down")'))
            end = text.index("    }", start)
            path = folder / "failed.devices"
            path.write_text(text[:start] + '      failed : "lambda is below zero";\n' + text[end:])
            entry = report.read_devices(path)
            self.assertEqual(entry["groups"][1]["failed"], "lambda is below zero")
            rendered = report.render([entry], "test")
            self.assertIn("failed: lambda is below zero", rendered)

    def test_garbled_or_missing_input_fails(self):
        with Scratch() as folder:
            cases = [("      k : ", "      k = "), ("      vt : ", "      volt : "),
                     ('devices ("', 'cells ("'), ("/* Written", "// Written"), ("Run: gipicap devices", "Made by")]
            for old, new in cases:
                with self.assertRaises(report.ReportError, msg=new):
                    report.read_devices(variant(folder, old, new))
            with Scratch() as empty:
                with self.assertRaises(OSError):
                    report.read_devices(empty / "absent.devices")

    def test_missing_field_fails(self):
        with Scratch() as folder:
            with self.assertRaises(report.ReportError):
                report.read_devices(variant(folder, "      rms_error : ", "      /* dropped */ rms_error_x : "))


if __name__ == "__main__":
    unittest.main()
