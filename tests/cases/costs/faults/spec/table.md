| row | figure |
|-----|--------|
