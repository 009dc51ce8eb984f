import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mdll import ringsweep  # noqa: E402

if __name__ == "__main__":
    try:
        sys.exit(ringsweep.main())
    except ringsweep.BenchError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
