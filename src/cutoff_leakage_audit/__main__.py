# ----------------------------------------------------------------------------
# __main__.py    Entry for python -m cutoff_leakage_audit
# ----------------------------------------------------------------------------

import sys

from .cli import main

sys.exit(main())
