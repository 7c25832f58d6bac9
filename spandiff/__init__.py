# spandiff layout synthesiser
