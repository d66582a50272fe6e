# ----------------------------------------------------------------------------
# __main__.py    the sizing studies of the CDS cell
# ----------------------------------------------------------------------------

import sys

from .sizing import main

sys.exit(main())
