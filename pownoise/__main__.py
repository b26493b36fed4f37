# ----------------------------------------------------------------------------
# __main__.py   python -m pownoise runs the command line
# ----------------------------------------------------------------------------
import sys

from .cli import main

sys.exit(main())
