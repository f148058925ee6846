import sys

from model.bench import main

sys.exit(main())
