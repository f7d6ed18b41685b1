import sys
from pathlib import Path

# stands in for ngspice: prints a canned log, ignores its input and dies
sys.stdout.write(Path(sys.argv[1]).read_text())
sys.stdout.flush()
sys.exit(3)
