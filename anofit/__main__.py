# python -m anofit

import sys

from .cli import main

sys.exit(main())
