"""The datasheet as a PDF, from doc/datasheet.rst and the tables and plots that the project commits.

    python3 tools/datasheet.py [--out build/datasheet]

Nothing is simulated. The tables that other documents keep (the results of the README, the calibration
figures, the phases of rx_wake, the layout's figures, signoff/pending) are copied out of them into
build/datasheet/tables, so that each table has one source.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "doc" / "datasheet.rst"
STYLE = ROOT / "doc" / "datasheet.yaml"

# name: (file, heading of its section, index of the table in that section)
TABLES = {
    "blocks": ("README.md", "## Blocks", 0),
    "results": ("README.md", "## Results", 0),
    "wake_ports": ("rtl/README.md", "## Ports", 0),
    "phases": ("rtl/README.md", "## Phases", 0),
    "enable_timing": ("rtl/README.md", "## Enable timing", 0),
    "wake_measured": ("rtl/README.md", "## Measured", 0),
    "packet": ("rtl/README.md", "## Packet", 0),
    "decision": ("rtl/README.md", "## Decision", 0),
    "decoder_timing": ("rtl/README.md", "## Output timing", 0),
    "decoder_model": ("doc/model.md", "## Decoder against the model", 0),
    "loop_counted": ("rtl/README.md", "## Counted windows", 0),
    "loop_update": ("rtl/README.md", "## Update", 0),
    "loop_results": ("doc/model.md", "### Loop results", 0),
    "offset_examples": ("doc/calibration.md", "## Operating code", 0),
    "margins": ("doc/calibration.md", "## Operating code", 1),
    "calibration_figures": ("doc/calibration.md", "## Figures", 0),
    "recalibrated": ("doc/calibration.md", "## Figures", 1),
    "noise_codes": ("doc/calibration.md", "## Noise estimate", 0),
    "core_ports": ("doc/layout.md", "## Ports", 0),
    "layout_results": ("doc/layout.md", "## Results", 0),
    "layout_tank": ("doc/layout.md", "## Results", 1),
}

# name: (file, heading, index of the paragraph in that section)
PARAGRAPHS = {
    "results_run": ("doc/runs.md", "## Results", 0),
    "calibration_run": ("doc/calibration.md", "## Figures", 0),
}

# name: (file, heading, index of the fenced block in that section)
FENCES = {
    "block_diagram": ("README.md", "# caesura-regen-rx", 0),
}

# docutils writes its own messages into the document; these levels stop the build
DOCUTILS_PROBLEM = re.compile(r"\((WARNING|ERROR|SEVERE)/[234]\)|\[(ERROR|CRITICAL)\]")


class DatasheetError(RuntimeError):
    pass


def section(path, heading):
    lines = (ROOT / path).read_text().splitlines()
    if heading not in lines:
        raise DatasheetError(f"{path} has no heading '{heading}'")
    body, fenced = [], False
    for line in lines[lines.index(heading) + 1:]:
        if line.startswith("```"):
            fenced = not fenced
        elif not fenced and re.match(r"^#+ ", line):
            break
        body.append(line)
    return body


def inline(text):
    """Markdown inline marks to reStructuredText: code spans, and characters that rst would read as marks."""
    parts = re.split(r"(`[^`]+`)", text)
    converted = []
    for part in parts:
        if part.startswith("`") and part.endswith("`") and len(part) > 1:
            converted.append("``" + part[1:-1] + "``")
        else:
            converted.append(re.sub(r"([*|\\])", r"\\\1", part))
    return "".join(converted)


def markdown_tables(lines):
    tables, current, fenced = [], [], False
    for line in lines + [""]:
        if line.startswith("```"):
            fenced = not fenced
        if not fenced and line.startswith("|"):
            current.append(line)
        elif current:
            tables.append(current)
            current = []
    parsed = []
    for table in tables:
        if len(table) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", table[1].strip()):
            raise DatasheetError(f"a table without a header rule: {table[0][:60]}")
        rows = [[inline(cell.strip()) for cell in row.strip().strip("|").split("|")] for row in [table[0]] + table[2:]]
        width = len(rows[0])
        for row in rows:
            if len(row) != width:
                raise DatasheetError(f"a row of {len(row)} cells in a table of {width} columns: {'|'.join(row)[:60]}")
        parsed.append(rows)
    return parsed


def paragraphs(lines):
    found, current, fenced = [], [], False
    for line in lines + [""]:
        if line.startswith("```"):
            fenced = not fenced
            continue
        if fenced or line.startswith(("|", "    ", "!", "#")):
            continue
        if line.strip():
            current.append(line.strip())
        elif current:
            found.append(" ".join(current))
            current = []
    return found


def fenced_blocks(lines):
    found, current = [], None
    for line in lines:
        if line.startswith("```"):
            if current is None:
                current = []
            else:
                found.append(current)
                current = None
        elif current is not None:
            current.append(line)
    if current is not None:
        raise DatasheetError("a fenced block that is never closed")
    return found


def write_tables(out):
    tables = out / "tables"
    tables.mkdir(parents=True, exist_ok=True)
    for name, (path, heading, index) in TABLES.items():
        found = markdown_tables(section(path, heading))
        if index >= len(found):
            raise DatasheetError(f"{path}, {heading}: no table {index + 1}, only {len(found)}")
        with open(tables / f"{name}.csv", "w", newline="") as handle:
            csv.writer(handle).writerows(found[index])
    for name, (path, heading, index) in PARAGRAPHS.items():
        found = paragraphs(section(path, heading))
        if index >= len(found):
            raise DatasheetError(f"{path}, {heading}: no paragraph {index + 1}")
        (tables / f"{name}.rst").write_text(inline(found[index]) + "\n")
    for name, (path, heading, index) in FENCES.items():
        found = fenced_blocks(section(path, heading))
        if index >= len(found):
            raise DatasheetError(f"{path}, {heading}: no fenced block {index + 1}")
        (tables / f"{name}.txt").write_text("\n".join(found[index]) + "\n")
    write_pending(tables / "pending.csv")


def write_pending(path):
    rows = [["Item", "Status"]]
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"signoff/pending: no reason for {key}")
        # escaped colons, or a key such as rx:spec:row reads as a URI
        rows.append([inline(key).replace(":", "\\:"), inline(reason.strip())])
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)


def references(path, seen=None):
    """Every file that a reStructuredText source names through figure, image, include or csv-table."""
    seen = seen if seen is not None else set()
    found = []
    text = path.read_text()
    for match in re.finditer(r"^\s*\.\. (figure|image|include)::\s*(\S+)|^\s*:file:\s*(\S+)", text, re.M):
        target = (path.parent / (match[2] or match[3])).resolve()
        found.append(target)
        if match[1] == "include" and target.suffix == ".rst" and target.exists() and target not in seen:
            seen.add(target)
            found += references(target, seen)
    return found


def page_count(pdf):
    return len(re.findall(rb"/Type\s*/Page(?![s\w])", pdf.read_bytes()))


def build(out):
    for path in (SOURCE, STYLE):
        if not path.exists():
            raise DatasheetError(f"{path.relative_to(ROOT)} is missing")
    write_tables(out)
    missing = [target for target in references(SOURCE) if not target.exists()]
    if missing:
        names = ", ".join(str(target.relative_to(ROOT)) if target.is_relative_to(ROOT) else str(target) for target in missing)
        raise DatasheetError(f"missing: {names}")
    pdf = out / "caesura-regen-rx.pdf"
    pdf.unlink(missing_ok=True)
    command = [sys.executable, "-m", "rst2pdf.createpdf", str(SOURCE), "-o", str(pdf), "-s", str(STYLE), "--date-invariant", "--repeat-table-rows"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (out / "rst2pdf.log").write_text(log)
    problems = [line for line in log.splitlines() if DOCUTILS_PROBLEM.search(line)]
    if done.returncode != 0 or problems or not pdf.exists():
        raise DatasheetError(f"rst2pdf failed (exit code {done.returncode}): " + " / ".join(problems[:4] or log.splitlines()[-3:]))
    return pdf


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/datasheet")
    options = parser.parse_args()
    out = ROOT / options.out
    try:
        pdf = build(out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {pdf.relative_to(ROOT)}, {page_count(pdf)} pages")
    return 0


if __name__ == "__main__":
    sys.exit(main())
