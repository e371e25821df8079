import pytest

# Figures beside the paper's or a second opinion's, printed after the run. They travel as user
# properties of each test's report, which pytest-xdist's workers send back to the main process.
PROPERTY = "comparison"


@pytest.fixture
def compare(request):
    def record(quantity, other, ours, unit, verdict):
        request.node.user_properties.append((PROPERTY, (quantity, other, ours, unit, verdict)))
    return record


def pytest_terminal_summary(terminalreporter):
    comparisons = []
    for reports in terminalreporter.stats.values():
        for report in reports:
            if getattr(report, "when", None) != "call":
                continue
            comparisons += [value for name, value in getattr(report, "user_properties", ()) if name == PROPERTY]
    if not comparisons:
        return
    terminalreporter.section("figures beside the paper and the second opinions")
    header = ("quantity", "paper or model", "ours", "unit", "verdict")
    rows = [header] + [tuple(str(cell) for cell in row) for row in comparisons]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    for row in rows:
        terminalreporter.write_line("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
