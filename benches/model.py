#!/usr/bin/env python3
# Espalto model bench

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from espalto.model_bench import main

if __name__ == "__main__":
    sys.exit(main())
