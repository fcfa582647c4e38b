import sys

from ubchain.cli import main

sys.exit(main())
