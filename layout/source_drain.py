import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

RULES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "source_drain.drc")


def markers(report):
    """Each marker of a KLayout report database as (rule, cell, shape)."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SystemExit(f"source_drain: cannot read {report}: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise SystemExit(f"source_drain: {report} is not a report database")
    found = []
    for item in items.findall("item"):
        rule, cell = item.findtext("category"), item.findtext("cell")
        shape = item.findtext("values/value")
        if not rule or not cell or not shape:
            raise SystemExit(f"source_drain: a marker in {report} lacks its rule, cell or shape")
        found.append((rule.strip("'"), cell, shape))
    return found


def check(gds, folder):
    cell = os.path.splitext(os.path.basename(gds))[0]
    gds = os.path.abspath(gds)
    report = os.path.abspath(os.path.join(folder, f"{cell}.lyrdb"))
    if os.path.exists(report):
        os.remove(report)
    run = subprocess.run(["klayout", "-b", "-r", RULES, "-rd", f"input={gds}", "-rd",
                          f"top_cell={cell}", "-rd", f"report={report}"],
                         capture_output=True, text=True)
    # klayout ends with 0 after an error in the deck or in writing its report
    output = run.stdout + run.stderr
    if run.returncode or "ERROR" in output:
        raise SystemExit(f"source_drain: klayout failed on {gds}:\n{output[-2000:]}")
    return cell, markers(report)


def main(folder, files):
    if not files:
        raise SystemExit("source_drain: no gds given")
    os.makedirs(folder, exist_ok=True)
    broken = 0
    for gds in files:
        cell, found = check(gds, folder)
        print(f"{cell}: {len(found)} markers of poly.7")
        for rule, where, shape in found:
            print(f"  {rule} in {where}: {shape}")
        broken += len(found)
    if broken:
        raise SystemExit(f"source_drain: {broken} markers of poly.7")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
