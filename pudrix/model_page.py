from pudrix import record
from pudrix.bench import ROOT

PAGE = ROOT / "doc/model.md"
OPENING = """\
# Behavioural model

The behavioural model of one transconductor is `model/pudrix_gm.va`, compiled by `make model` with OpenVAF. \
This page holds the runs made with it outside CI, each written by the script that ran it. Rerun the targets \
rather than editing the page."""
ORDER = ["## THD against amplitude", "## Supply ripple", "## Trim hold"]


def write(section):
    record.write_section(PAGE, OPENING, ORDER, section)
