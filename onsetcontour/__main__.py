"""python -m onsetcontour"""

import sys

from .cli import main

sys.exit(main())
