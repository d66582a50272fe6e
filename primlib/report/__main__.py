# ----------------------------------------------------------------------------
# __main__.py    the results report of a sign-off run
# ----------------------------------------------------------------------------

import sys

from .results import main

sys.exit(main())
