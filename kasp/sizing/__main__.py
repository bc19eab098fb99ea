import sys

from kasp.sizing.run import main

sys.exit(main())
