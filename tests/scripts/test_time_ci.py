import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import time_ci  # noqa: E402

LOG = [
    "0.1 scripts/install-deps",
    "0.3 cmake --build build/cmake -j 2 --target gipicap",
    "12.0 [100%] Built target gipicap",
    "190.5 ctest --test-dir build/cmake -j 2",
    "400.0 100% tests passed",
    "401.2 cat signoff/pending",
    "401.3 spec:view:sdf   not written yet",
]
RECIPES = ["scripts/install-deps", "cmake --build build/cmake -j 2 --target gipicap",
           "ctest --test-dir build/cmake -j 2", "cat signoff/pending"]


class Steps(unittest.TestCase):
    def test_each_step_runs_to_the_next_and_the_last_to_the_end(self):
        timed = time_ci.steps(RECIPES, time_ci.parse_log(LOG), 402.0)
        self.assertEqual([recipe for _, recipe in timed], RECIPES)
        for (seconds, _), expected in zip(timed, [0.2, 190.2, 210.7, 0.8]):
            self.assertAlmostEqual(seconds, expected, places=6)

    def test_a_recipe_that_is_never_echoed_fails(self):
        with self.assertRaisesRegex(time_ci.StepError, "never echoes the recipe line: make verify"):
            time_ci.steps(RECIPES[:2] + ["make verify"] + RECIPES[2:], time_ci.parse_log(LOG), 402.0)

    def test_recipes_are_found_in_their_order(self):
        swapped = [RECIPES[0], RECIPES[2], RECIPES[1], RECIPES[3]]
        with self.assertRaisesRegex(time_ci.StepError, "never echoes the recipe line: cmake"):
            time_ci.steps(swapped, time_ci.parse_log(LOG), 402.0)

    def test_a_run_that_ends_before_its_last_step_fails(self):
        with self.assertRaisesRegex(time_ci.StepError, "ends before its last step"):
            time_ci.steps(RECIPES, time_ci.parse_log(LOG), 401.1)

    def test_a_last_step_in_the_run_s_last_tenth_of_a_second_ends_with_the_run(self):
        # the last line read at 401.26 s is written as 401.3; the run ends at 401.27 s
        log = LOG[:-1] + [f"{time_ci.tenths(401.26)} spec:view:sdf   not written yet"]
        timed = time_ci.steps(RECIPES, time_ci.parse_log(log), time_ci.tenths(401.27))
        self.assertAlmostEqual(timed[-1][0], 0.1, places=6)
        with self.assertRaisesRegex(time_ci.StepError, "ends before its last step"):
            time_ci.steps(RECIPES, time_ci.parse_log(LOG[:-2] + ["401.3 cat signoff/pending"]), 401.27)

    def test_a_continued_recipe_line_starts_no_step(self):
        printed = ["a \\", "  --b", "c", "d \\", "  --e \\", "  --f", "g"]
        self.assertEqual(time_ci.recipe_starts(printed), ["a \\", "c", "d \\", "g"])

    def test_a_line_without_its_time_or_going_back_fails(self):
        with self.assertRaisesRegex(time_ci.StepError, "log line 2 has no time"):
            time_ci.parse_log(["0.1 a", "cmake --build build/cmake"])
        with self.assertRaisesRegex(time_ci.StepError, "log line 2 goes back in time"):
            time_ci.parse_log(["5.0 a", "4.9 b"])


if __name__ == "__main__":
    unittest.main()
