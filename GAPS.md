# Figures not yet met

Every figure the project has not met yet is a row here, and nowhere else. `.ci/run` prints this file.
No release is cut while a row remains.

| area | figure not met | why / plan |
|---|---|---|
