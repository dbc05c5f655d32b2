import sys

from walts.cli import main

sys.exit(main())
