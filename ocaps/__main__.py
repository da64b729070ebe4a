from ocaps.cli import main

raise SystemExit(main())
