import pytest

# figures beside the paper's or a second opinion's, printed after the run
COMPARISONS = []


@pytest.fixture
def compare():
    def record(quantity, other, ours, unit, verdict):
        COMPARISONS.append((quantity, other, ours, unit, verdict))
    return record


def pytest_terminal_summary(terminalreporter):
    if not COMPARISONS:
        return
    terminalreporter.section("figures beside the paper and the second opinions")
    header = ("quantity", "paper or model", "ours", "unit", "verdict")
    rows = [header] + [tuple(str(cell) for cell in row) for row in COMPARISONS]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    for row in rows:
        terminalreporter.write_line("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
