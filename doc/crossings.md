# Corner crossings

## Results

<!-- results: written by crossings/table.py -->
<!-- end of results -->
