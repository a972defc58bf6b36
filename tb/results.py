import json
import xml.etree.ElementTree as ElementTree

KNOWN_BITS = set("01")
LOGIC_CHARACTERS = set("01xXzZuUwWlLhH-")


def count_unknown_bits(binary):
    """Bits of a simulator value string that are neither 0 nor 1; a string that is no logic value raises."""
    if not isinstance(binary, str) or not binary:
        raise ValueError(f"not a logic value: {binary!r}")
    stray = set(binary) - LOGIC_CHARACTERS
    if stray:
        raise ValueError(f"not a logic value: {binary!r}")
    return sum(1 for bit in binary if bit not in KNOWN_BITS)


def case_outcome(results_xml, testcase, returncode):
    """passed, failed, crashed or missing, from a case's xUnit file (its text, or None) and its exit code.

    A case passes only when its file holds exactly that testcase, with no failure, error or skip, and the
    simulator exited with 0.
    """
    if results_xml is None:
        return "crashed"
    try:
        root = ElementTree.fromstring(results_xml)
    except ElementTree.ParseError:
        return "crashed"
    found = [element for element in root.iter("testcase") if element.get("name") == testcase]
    if not found:
        return "crashed" if returncode != 0 else "missing"
    if len(found) > 1:
        return "failed"
    element = found[0]
    if element.find("failure") is not None or element.find("error") is not None:
        return "failed"
    if element.find("skipped") is not None:
        return "missing"
    if returncode != 0:
        return "crashed"
    return "passed"


def read_figures(path):
    """A case's recorded numbers; a missing file gives an empty dict, a garbled one raises."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        return {}
    figures = json.loads(text)
    if not isinstance(figures, dict):
        raise ValueError(f"{path}: figures are not a table")
    return figures
