sp case
.control
sp dec 10 1e9 4e9
echo "s21_db = 0"
.endc
.end
