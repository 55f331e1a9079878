import sys

from kouzin.cli import main

sys.exit(main())
