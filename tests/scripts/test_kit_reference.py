import json
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import kit_reference as report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "kit_reference"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


class Scratch:
    def __enter__(self):
        self.path = Path(tempfile.mkdtemp(prefix="kit_reference_"))
        return self.path

    def __exit__(self, *exc):
        shutil.rmtree(self.path)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class HistogramTest(unittest.TestCase):
    def test_edges(self):
        counts = report.histogram([-50.0001, -50.0, -0.0001, 0.0, 9.9999, 49.9999, 50.0])
        labels = report.bin_labels()
        self.assertEqual(counts[labels.index("< -50")], 1)
        self.assertEqual(counts[labels.index("-50 to -40")], 1)
        self.assertEqual(counts[labels.index("-10 to 0")], 1)
        self.assertEqual(counts[labels.index("0 to 10")], 2)
        self.assertEqual(counts[labels.index("40 to 50")], 1)
        self.assertEqual(counts[labels.index(">= 50")], 1)

    def test_sign_by_hand(self):
        # 110 ps against the kit's 100 ps is 10 % slow; 200 against 400 is 50 % fast
        classes = report.read_errors(CASES / "run" / "models" / "reference.tt_025C_1v80.csv")
        self.assertAlmostEqual(classes[("rising_edge", "cell_rise")][0], 10.0)
        self.assertAlmostEqual(classes[("rising_edge", "cell_rise")][1], -10.1)
        self.assertAlmostEqual(classes[("rising_edge", "cell_fall")][0], -50.0)
        self.assertAlmostEqual(classes[("clear", "cell_fall")][0], 50.0)


    def test_cell_medians_worked_out(self):
        # cellx: 10, 10.1, 50 and 50 % off, median 30.05; celly: 20 and 40 % off, median 30
        with Scratch() as folder:
            text = (CASES / "run" / "models" / "reference.tt_025C_1v80.csv").read_text()
            path = write(folder / "reference.csv", text + "celly,CLK-Q,rising_edge,cell_rise,0 0,120,100\n"
                         "celly,CLK-Q,rising_edge,cell_fall,0 0,60,100\n")
            medians = report.cell_medians(path)
            self.assertEqual(list(medians), ["cellx", "celly"])
            self.assertEqual(medians["cellx"][0], 4)
            self.assertAlmostEqual(medians["cellx"][1], 30.05)
            self.assertAlmostEqual(medians["celly"][1], 30.0)
            with self.assertRaises(report.ReportError):
                report.cell_medians(write(folder / "garbled.csv", HEADER + "a,b,c,d,e,1x,2\n"))


class InputTest(unittest.TestCase):
    def test_garbled_csv_fails(self):
        with Scratch() as folder:
            for text in ["cell,arc\n", HEADER + "a,b,c,d,e,1x,2\n", HEADER + "a,b,c,d,e,1\n", HEADER,
                         HEADER + "a,b,c,d,e,1,0\n", HEADER + "a,b,c,d,e,nan,2\n"]:
                path = write(folder / "reference.csv", text)
                with self.assertRaises(report.ReportError, msg=text):
                    report.read_errors(path)

    def test_missing_report_fails(self):
        with Scratch() as folder:
            with self.assertRaises(report.ReportError):
                report.read_reference(folder)
            write(folder / "report.json", json.dumps({"checks": {"arcs": {}}}))
            with self.assertRaises(report.ReportError):
                report.read_reference(folder)
            data = json.loads((CASES / "run" / "report.json").read_text())
            data["checks"]["reference"]["figures"] = {}
            write(folder / "report.json", json.dumps(data))
            with self.assertRaises(report.ReportError):
                report.read_reference(folder)

    def test_arcs(self):
        self.assertEqual(report.read_arcs(CASES / "run"),
                         "fail, 1 of 2 items pass; first miss sky130_fd_sc_hd__dfrtp_1/tt_025C_1v80/delay/CLK-Q/rise/between: "
                         "the table gives 272.7 ps; ngspice 300.0 ps")
        with Scratch() as folder:
            data = json.loads((CASES / "run" / "report.json").read_text())
            del data["checks"]["arcs"]
            write(folder / "report.json", json.dumps(data))
            with self.assertRaises(report.ReportError):
                report.read_arcs(folder)
            data["checks"]["arcs"] = {"status": "pass", "items": []}
            write(folder / "report.json", json.dumps(data))
            with self.assertRaises(report.ReportError):
                report.read_arcs(folder)

    def test_cost(self):
        cost = report.read_cost(CASES / "characterise.log")
        self.assertEqual(cost["points"], 120)
        self.assertAlmostEqual(cost["per_point"], 0.75)
        with Scratch() as folder:
            with self.assertRaises(report.ReportError):
                report.read_cost(write(folder / "a.log", "no summary here\n"))
            line = "ngspice: 0 decks, 0 points run, 5 from cache, 0 run again alone, 0 failed, 0.0 s in ngspice, 1.0 s wall on 2 workers\n"
            with self.assertRaises(report.ReportError):
                report.read_cost(write(folder / "b.log", line))


class StudyTest(unittest.TestCase):
    def test_empty_or_missing_study_fails(self):
        with Scratch() as folder:
            with self.assertRaises(OSError):
                report.read_study(folder / "missing.txt")
            for text in ["", "ss_cause study, commit abc\n", "ss_cause study, commit abc\n\n  \n"]:
                with self.assertRaises(report.ReportError, msg=text):
                    report.read_study(write(folder / "study.txt", text))

    def test_study_in_report(self):
        with Scratch() as folder:
            study = write(folder / "study.txt", "ss_cause study, commit abc\ninv_1  combined  -4.1 %\n")
            out = folder / "kit-reference.md"
            report.main(["--run", f"plain={CASES / 'run'}", "--study", f"Cause=tests/cases/ss_cause/run={study}",
                         "--out", str(out), "--command", "make kit-reference at commit abc with 2 jobs"])
            text = out.read_text()
            self.assertIn("## Cause\n\nPrinted by `tests/cases/ss_cause/run`, run by `make kit-reference` "
                          "(ss_cause study, commit abc).\n\n```\ninv_1  combined  -4.1 %\n```\n", text)
            with self.assertRaises(report.ReportError):
                report.main(["--run", f"plain={CASES / 'run'}", "--study", f"Cause={study}",
                             "--out", str(out), "--command", "test"])


class RenderTest(unittest.TestCase):
    def test_report(self):
        with Scratch() as folder:
            out = folder / "kit-reference.md"
            report.main(["--run", f"plain={CASES / 'run'}", "--cost", f"plain={CASES / 'characterise.log'}",
                         "--out", str(out), "--command", "test"])
            text = out.read_text()
            self.assertIn("Generated by scripts/kit_reference.py", text)
            self.assertIn("| plain | tt_025C_1v80 | 12.0 % | pass: 12.000 % (at most 25), the median of 4 entries | fail, 1 of 2 items pass;", text)
            self.assertIn("| rising_edge cell_rise | 2 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |", text)
            self.assertIn("| clear cell_fall | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |", text)
            self.assertIn("| plain | 3 | 120 | 90 s | 0.75 s |", text)


if __name__ == "__main__":
    unittest.main()
