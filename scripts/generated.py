"""Write generated files, or check that the committed copies match what a generator writes."""
import sys


def write_or_check(root, files, check, generator):
    """Write each (path, text) pair, or with check fail on every file that differs from its text."""
    stale = []
    for path, text in files:
        name = path.relative_to(root)
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(str(name))
            print(f"checked {name}")
        else:
            path.write_text(text)
            print(f"wrote {name}")
    if stale:
        sys.exit(f"out of date, rerun {generator}: {', '.join(stale)}")
