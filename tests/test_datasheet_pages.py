#!/usr/bin/env python3
import os
import shutil
import stat
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
os.chdir(ROOT)
sys.path.insert(0, str(ROOT / "tests"))
from harness import failures, guarded, report  # noqa: E402

CHECK = "checks/datasheet_pages.py"
STYLE = "report/datasheet.yaml"
CASES = Path("tests/cases/datasheet")
WORK = Path("build/tests/datasheet")


def run_check(pages, style=STYLE, **tools):
    environment = dict(os.environ)
    environment.update(tools)
    result = subprocess.run([sys.executable, CHECK, str(style), str(WORK / "pdf"), *map(str, pages)],
                            capture_output=True, text=True, timeout=600, env=environment)
    return result.returncode, (result.stdout + result.stderr).splitlines()


def expect(name, pages, passes, needle=None, style=STYLE, **tools):
    with guarded(name):
        status, lines = run_check(pages, style, **tools)
        last = lines[-1] if lines else ""
        if passes:
            good = status == 0 and last == f"datasheet pages pass ({len(pages)} pages)"
        else:
            good = status == 1 and last.startswith("datasheet pages fail (")
        if needle is not None:
            good = good and any(needle in line for line in lines[:-1])
        report(name, good, [f"exit {status}"] + lines)


def script(name, text):
    path = WORK / name
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path.resolve())


def rendered_pages(pdf):
    """A second count of a PDF's pages: the pictures that pdftoppm draws of it."""
    folder = WORK / f"{Path(pdf).stem}_pictures"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    result = subprocess.run(["pdftoppm", "-r", "10", "-png", str(pdf), str(folder / "page")],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        return None
    return len(list(folder.glob("page-*.png")))


WORK.mkdir(parents=True, exist_ok=True)

# every page of the built library
with open("signoff/ivhalf.toml", "rb") as handle:
    cells = tomllib.load(handle)["library"]["cells"]
for cell in cells:
    expect(f"datasheet_pages_{cell}", [f"build/datasheets/{cell}.rst"], True, f"{cell}: 1 page")

# the bound, from a page filled to its foot and one a paragraph longer
expect("datasheet_pages_full_page_passes", [CASES / "full_page.rst"], True, "full_page: 1 page")
expect("datasheet_pages_over_page_fails", [CASES / "over_page.rst"], False, "over_page: 2 pages, at most 1 allowed")
for case, count in (("full_page", 1), ("over_page", 2)):
    # the same two PDFs, counted by another tool
    name = f"datasheet_pages_{case}_pdftoppm_draws_{count}"
    with guarded(name):
        pictures = rendered_pages(WORK / "pdf" / f"{case}.pdf")
        report(name, pictures == count, [f"pdftoppm drew {pictures}"])
expect("datasheet_pages_one_long_page_fails_among_short_ones",
       [CASES / "full_page.rst", CASES / "over_page.rst", f"build/datasheets/{cells[0]}.rst"], False,
       "over_page: 2 pages")
expect("datasheet_pages_long_page_first_fails",
       [CASES / "over_page.rst", CASES / "full_page.rst"], False, "over_page: 2 pages")

# inputs that are missing or cannot be read
expect("datasheet_pages_missing_page_fails", [CASES / "absent.rst"], False, "not found")
expect("datasheet_pages_malformed_table_fails", [CASES / "malformed.rst"], False, "Malformed table")
expect("datasheet_pages_docutils_warning_fails", [CASES / "short_underline.rst"], False,
       "Title underline too short")
expect("datasheet_pages_missing_style_fails", [CASES / "full_page.rst"], False, "not found",
       style=CASES / "absent.yaml")
with guarded("datasheet_pages_no_page_is_a_usage_error"):
    status, lines = run_check([])
    report("datasheet_pages_no_page_is_a_usage_error", status == 2, [f"exit {status}"] + lines)

# tools that are missing or answer wrongly
expect("datasheet_pages_missing_rst2pdf_fails", [CASES / "full_page.rst"], False, "not found",
       RST2PDF=str(WORK / "absent" / "rst2pdf"))
expect("datasheet_pages_missing_pdfinfo_fails", [CASES / "full_page.rst"], False, "pdfinfo not found",
       PDFINFO=str(WORK / "absent" / "pdfinfo"))
with guarded("datasheet_pages_rst2pdf_writing_nothing_fails"):
    expect("datasheet_pages_rst2pdf_writing_nothing_fails", [CASES / "full_page.rst"], False, "wrote no",
           RST2PDF=script("silent_rst2pdf", "exit 0\n"))
answers = {
    "a_word": "Pages:          two\n",
    "no_line": "Title:          x\n",
    "two_lines": "Pages:          1\nPages:          1\n",
    "zero": "Pages:          0\n",
}
for answer, text in answers.items():
    name = f"datasheet_pages_pdfinfo_{answer}_fails"
    with guarded(name):
        fake = script(f"pdfinfo_{answer}", f"cat <<'END'\n{text}END\n")
        expect(name, [CASES / "full_page.rst"], False, "cannot read a page count", PDFINFO=fake)
with guarded("datasheet_pages_pdfinfo_failing_fails"):
    expect("datasheet_pages_pdfinfo_failing_fails", [CASES / "full_page.rst"], False, "status 1",
           PDFINFO=script("pdfinfo_failing", "echo 'Pages: 1'\nexit 1\n"))

sys.exit(1 if failures else 0)
