# spandiff entry point

import sys

from spandiff.cli import main

sys.exit(main())
