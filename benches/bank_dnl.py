"""Band steps of the bank against its mean step."""

import pathlib
import re
import sys

TABLE = re.compile(r"^bank_table ([01]{4}) (\S+) MHz\s*$")
CODES = 16


class TableError(ValueError):
    pass


def read_table(text, where="log"):
    """Carrier of every code in MHz, code 0000 first, from the bands bench's bank_table lines."""
    found = {}
    for line in text.splitlines():
        match = TABLE.match(line)
        if not match:
            continue
        code = int(match.group(1), 2)
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"{where}: '{match.group(2)}' is not a frequency") from None
        if code in found and found[code] != value:
            raise TableError(f"{where}: code {code:04b} is listed twice")
        found[code] = value
    missing = [f"{code:04b}" for code in range(CODES) if code not in found]
    if missing:
        raise TableError(f"{where}: no bank_table line for code {', '.join(missing)}")
    return [found[code] for code in range(CODES)]


def step_shares(table):
    """Each step down the bank (code to code + 1) as a share of the mean step."""
    mean = (table[0] - table[-1]) / (len(table) - 1)
    if mean <= 0:
        raise TableError("the carrier does not fall from code 0000 to 1111")
    return [(upper - lower) / mean for upper, lower in zip(table, table[1:])]


def summary(shares):
    text = " ".join(f"{share:.3f}" for share in shares)
    worst = max(abs(share - 1) for share in shares)
    monotone = "monotone" if min(shares) > 0 else "NOT monotone"
    return f"steps {text}; largest DNL {worst:.3f} of the mean step, {monotone}"


def main():
    failed = False
    for name in sys.argv[1:]:
        path = pathlib.Path(name)
        try:
            shares = step_shares(read_table(path.read_text(errors="replace"), path.name))
            print(f"{path}: {summary(shares)}", flush=True)
        except (OSError, TableError) as error:
            print(f"{path}: bank_dnl failed: {error}", flush=True)
            failed = True
    sys.exit(1 if failed or not sys.argv[1:] else 0)


if __name__ == "__main__":
    main()
