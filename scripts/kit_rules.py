import os
import sys

# Run by path from any folder, with $PYTHON_EXE, which has the klayout module
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from budiv.kit_rules import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
