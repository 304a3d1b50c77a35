signoff sim tests/cases/record/config.toml charge --corner hot --out tests/cases/record/met/charge-hot -j 2 --samples 0
