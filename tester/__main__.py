import sys

from tester.procedure import main

sys.exit(main())
