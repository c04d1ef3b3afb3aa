import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import device_fit_report as report  # noqa: E402

GOOD = ROOT / "tests" / "cases" / "device_fit_report" / "good.devices"
STAGE = ROOT / "liberty" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfrtp_1.common_source"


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


def stage_variant(folder, old, new):
    text = STAGE.read_text()
    if old not in text:
        raise AssertionError(f"the committed stage has no '{old}'")
    path = folder / "variant.common_source"
    path.write_text(text.replace(old, new, 1))
    return path


class CommonSourceTest(unittest.TestCase):
    def test_committed_file(self):
        entry = report.read_common_source(STAGE)
        self.assertEqual((entry["cell"], entry["corner"], entry["pin"]),
                         ("sky130_fd_sc_hd__dfrtp_1", "tt_025C_1v80", "Q"))
        self.assertTrue(entry["run"].startswith("gipicap common-source --cell sky130_fd_sc_hd__dfrtp_1"))
        self.assertEqual(entry["stage"]["model"], "sky130_fd_pr__nfet_01v8")
        self.assertLess(entry["stage"]["predicted_a_v"], 0)
        self.assertEqual(entry["stage"]["frequency"], 10000)

    def test_error_keeps_its_sign(self):
        entry = report.read_common_source(STAGE)
        stage = entry["stage"]
        stage.update(predicted_v_d=0.9, simulated_v_d=0.945, predicted_a_v=-4.0, simulated_a_v=-5.0)
        rendered = report.render([], "test", [entry])
        self.assertIn("## Common-source stage", rendered)
        self.assertIn("| V_D (V) | 0.9000 | 0.9450 | +5.0 % |", rendered)
        self.assertIn("| A_v (V/V) | -4.0000 | -5.0000 | +25.0 % |", rendered)
        stage["simulated_a_v"] = 4.0
        self.assertIn("| A_v (V/V) | -4.0000 | 4.0000 | -200.0 % |", report.render([], "test", [entry]))
        self.assertIn(entry["path"], rendered)

    def test_no_stage_no_section(self):
        self.assertNotIn("Common-source", report.render([report.read_devices(GOOD)], "test"))

    def test_garbled_missing_or_doubled_input_fails(self):
        with Scratch() as folder:
            cases = [("      simulated_a_v : ", "      /* dropped */ simulated_ax : "),
                     ("      simulated_g_m : ", "      simulated_g_m = "),
                     ("      k : 2.574320e-04;", "      k : 2.57.4e-04;"),
                     ("      r_o : ", "      r_d : 1; r_o : "),
                     ('group ("pull_down")', 'group ("pull_up")'),
                     ('  corner : ', '  place : '),
                     ("Run: gipicap common-source", "Run: gipicap devices"),
                     ("/* Written", "// Written")]
            for old, new in cases:
                with self.assertRaises(report.ReportError, msg=new):
                    report.read_common_source(stage_variant(folder, old, new))
            text = STAGE.read_text()
            for value in ("nan", "inf", "1e999", "-"):
                path = folder / "value.common_source"
                path.write_text(re.sub(r"(\n      r_d : )[^;]*;", r"\g<1>" + value + ";", text, count=1))
                with self.assertRaises(report.ReportError, msg=value):
                    report.read_common_source(path)
            path = folder / "zero.common_source"
            path.write_text(re.sub(r"(\n      predicted_g_m : )[^;]*;", r"\g<1>0;", text, count=1))
            with self.assertRaises(report.ReportError):
                report.read_common_source(path)
            line = "      simulated_a_v : "
            at = text.index(line)
            doubled = folder / "doubled.common_source"
            doubled.write_text(text[:at] + text[at:text.index("\n", at) + 1] * 2 + text[text.index("\n", at) + 1:])
            with self.assertRaises(report.ReportError):
                report.read_common_source(doubled)
            with self.assertRaises(OSError):
                report.read_common_source(folder / "absent.common_source")


if __name__ == "__main__":
    unittest.main()
