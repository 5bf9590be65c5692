import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

SECTION = """intro

| Corner | Code | Note |
|---|---|---|
| tt | 12 | `signoff run` |
| ss_cold | 16 | 0.19 * (23 + c) |

```
| not a table |
```

| A | B |
|---|---|
| 1 | 2 |
"""


class Tables(unittest.TestCase):
    def test_tables_in_order_with_inline_marks(self):
        found = datasheet.markdown_tables(SECTION.splitlines())
        self.assertEqual(len(found), 2)
        self.assertEqual(found[0][0], ["Corner", "Code", "Note"])
        self.assertEqual(found[0][1], ["tt", "12", "``signoff run``"])
        self.assertEqual(found[0][2][2], r"0.19 \* (23 + c)")
        self.assertEqual(found[1], [["A", "B"], ["1", "2"]])

    def test_row_of_wrong_width_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.markdown_tables(["| A | B |", "|---|---|", "| 1 | 2 | 3 |"])

    def test_table_without_rule_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.markdown_tables(["| A | B |", "| 1 | 2 |"])

    def test_section_stops_at_next_heading(self):
        path = ROOT / "tests/cases/datasheet_sections.md"
        lines = datasheet.section(path.relative_to(ROOT), "## Second")
        self.assertIn("| second | 2 |", lines)
        self.assertNotIn("| third | 3 |", lines)

    def test_missing_heading_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.section("tests/cases/datasheet_sections.md", "## Nowhere")


if __name__ == "__main__":
    unittest.main()
