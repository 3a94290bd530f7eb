#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

PAGES = 1
# a guard against a hung tool; reaching it is a finding, never a pass
TIMEOUT = 300


def run(arguments):
    """Exit status, standard output and error stream of a command; status None if it cannot run."""
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=TIMEOUT,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return None, "", f"{arguments[0]} not found"
    except subprocess.TimeoutExpired:
        return None, "", f"{arguments[0]} ran past {TIMEOUT} s"
    except OSError as error:
        return None, "", f"{arguments[0]} cannot run: {error}"
    return result.returncode, result.stdout, result.stderr


def page_count(text):
    """The number on the one 'Pages:' line of pdfinfo's output, or None."""
    matches = re.findall(r"^Pages:[ \t]*(\S*)[ \t]*$", text, flags=re.MULTILINE)
    if len(matches) != 1 or not re.fullmatch(r"\d+", matches[0]):
        return None
    return int(matches[0])


def check(page, style, outdir, rst2pdf, pdfinfo):
    """Return (findings, pages) of one datasheet."""
    page = Path(page)
    if not page.is_file():
        return [f"error: {page} not found"], None
    pdf = Path(outdir) / f"{page.stem}.pdf"
    pdf.unlink(missing_ok=True)
    status, output, errors = run([rst2pdf, "-s", str(style), str(page), "-o", str(pdf)])
    if status is None:
        return [f"error: {errors}"], None
    findings = []
    if status != 0:
        findings.append(f"error: rst2pdf ended with status {status}")
    # rst2pdf and docutils report a malformed page on the error stream
    findings += [f"error: rst2pdf: {line}" for line in errors.splitlines() if line.strip()][:10]
    if findings:
        return findings, None
    if not pdf.is_file() or pdf.stat().st_size == 0:
        return [f"error: rst2pdf wrote no {pdf}"], None
    status, output, errors = run([pdfinfo, str(pdf)])
    if status is None:
        return [f"error: {errors}"], None
    if status != 0:
        return [f"error: pdfinfo ended with status {status}: {errors.strip()}"], None
    pages = page_count(output)
    if pages is None or pages == 0:
        return [f"error: cannot read a page count from pdfinfo's output for {pdf}"], None
    if pages > PAGES:
        return [f"{pages} pages, at most {PAGES} allowed"], pages
    return [], pages


def main(arguments):
    # rst2pdf renders, pdfinfo counts; the commands are $RST2PDF and $PDFINFO
    if len(arguments) < 3 or any(argument.startswith("-") for argument in arguments):
        print("usage: datasheet_pages.py STYLE OUTDIR PAGE.rst [PAGE.rst ...]", file=sys.stderr)
        return 2
    style, outdir, pages = Path(arguments[0]), Path(arguments[1]), arguments[2:]
    rst2pdf = os.environ.get("RST2PDF", "rst2pdf")
    pdfinfo = os.environ.get("PDFINFO", "pdfinfo")

    findings = []
    if not style.is_file():
        findings.append(f"error: style sheet {style} not found")
        print(findings[-1])
    else:
        outdir.mkdir(parents=True, exist_ok=True)
        for page in pages:
            try:
                page_findings, count = check(page, style, outdir, rst2pdf, pdfinfo)
            except Exception as error:
                # a crash is a failure, never a pass
                page_findings, count = [f"error: {type(error).__name__}: {error}"], None
            name = Path(page).stem
            for finding in page_findings:
                print(f"{name}: {finding}")
            if count is not None:
                print(f"{name}: {count} page{'s' if count != 1 else ''}")
            findings += page_findings
    if findings:
        print(f"datasheet pages fail ({len(findings)} findings)")
        return 1
    print(f"datasheet pages pass ({len(pages)} pages)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
