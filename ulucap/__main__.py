# ------------------------------------------------------------------
# __main__.py: entry point of python -m ulucap
# ------------------------------------------------------------------

import sys

from .cli import main

sys.exit(main())
