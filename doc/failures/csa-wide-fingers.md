# Wide single fingers

Single fingers wider than about 10 um conduct far less than their width suggests in the kit's model (a 32 um finger passed 1.7 uA where four 8 um fingers passed 8.2 uA). Every wide device now uses ng to keep fingers at 5 um or less.
