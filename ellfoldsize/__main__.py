import sys

from ellfoldsize.cli import main

sys.exit(main())
