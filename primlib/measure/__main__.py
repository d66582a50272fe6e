# ----------------------------------------------------------------------------
# __main__.py    figures that a bench's post step prints
# ----------------------------------------------------------------------------

import sys

from .waveform import main

sys.exit(main())
